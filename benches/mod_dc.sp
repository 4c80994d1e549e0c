* mod_dc: whole modulator converting +0.25 FS, bit density over 400 cycles and supply power
.include circuits/saffron_dsm.spice

.param ts=15.625n

* gear steps of at most 0.5 ns: trapezoidal runs stopped on a collapsed timestep a nanosecond after some clock
* edges; default tolerance and KLU for run time (1e-4 took four times as long); 1 TOhm on every node
.options method=gear reltol=1e-3 rshunt=1e12 klu trtol=1
.param vin=0.2

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* DUT
Xdut vdda 0 vddd inp inn vcmi vref ibias clk t0 t1 t2 t3 dout saffron_dsm

* input: differential source riding on VCMI, 1 kOhm and 1 pF per pin
Vsp srcp vcmi {vin/2}
Vsn srcn vcmi {-vin/2}
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p

* reference, bias current, clock, trim code 8
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
Vclk clksrc 0 pulse(0 {vdd} {ts} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clk 50
Vt0 t0src 0 0
Vt1 t1src 0 0
Vt2 t2src 0 0
Vt3 t3src 0 {vddd}
Rt0 t0src t0 1k
Rt1 t1src t1 1k
Rt2 t2src t2 1k
Rt3 t3src t3 1k
Cdout dout 0 50f
* loop start: the operating point is solved with both integrators at their references and both latches
* holding a one (D high, DB low), which is a consistent state while CLK is low; 100 cycles settle before
* the first counted bit
.ic v(xdut.v1p)={0.3*vdd} v(xdut.v1n)={0.3*vdd} v(xdut.v2p)={0.36*vdd} v(xdut.v2n)={0.36*vdd}
.ic v(xdut.xcomp.q)={vdd} v(xdut.xcomp.qb)=0 v(xdut.xcomp.l)={vdd} v(xdut.xcomp.lb)=0
.ic v(xdut.xcomp.di)=0 v(xdut.xcomp.dbi)={vdd} v(xdut.d)={vdd} v(xdut.db)=0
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
