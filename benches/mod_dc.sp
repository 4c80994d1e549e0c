* mod_dc: whole modulator converting +0.25 FS, bit density over 400 cycles and supply power
.param vin=0.2 vamp=0 fin=1
.include benches/mod_loop.inc
.include benches/loop_convert.inc
.csparam vddc={vdd}
.csparam vdddc={vddd}

.control
set num_threads=1
save v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) i(vdda) i(vddd)
tran 20p 7.95u 0 0.5n
* power over the 400 counted cycles
let pw = -(i(vdda)*vddc + i(vddd)*vdddc)
meas tran pavg avg pw from=1.5625u to=7.8125u
let power_mw = pavg*1000
echo "power_mw = $&power_mw"
wrdata mod_dc.dat v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
