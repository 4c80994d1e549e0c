* mod_tone: whole modulator with a -6 dBFS tone on the coherent bin 19 of 4096, for the transistor SNDR
.param vin=0 vamp=0.401 fin=296.875k
.include benches/mod_loop.inc

.control
set num_threads=1
save v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
* 100 settling cycles and 4096 counted bits
tran 20p 65.6u 0 0.5n
let v1 = abs(v(xdut.v1p) - v(xdut.v1n))
let v2 = abs(v(xdut.v2p) - v(xdut.v2n))
meas tran v1_peak_v max v1 from=1.5625u to=65.5625u
meas tran v2_peak_v max v2 from=1.5625u to=65.5625u
wrdata mod_tone.dat v(dout)
.endc
.end
