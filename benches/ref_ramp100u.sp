* ref_ramp100u: reference start-up on a 100 us VDDA ramp, IBIAS and VREF ramped with it
.include benches/ref_start.inc

* supplies, bias current and reference
.param tramp=100u
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 {tramp} {vddd})
Ibias vdda ibias pwl(0 0 {tramp} 10u)
Vref vrefsrc 0 pwl(0 0 {tramp} 0.8)

.control
set num_threads=1
save v(vdda) i(vit1) i(viref) v(xvtoi.bypb) v(xvtoi.good)
tran 50n 1.2m 0 200n uic
let it1 = -i(vit1)
let iref = i(viref)
let bypb = v(xvtoi.bypb)
let good = v(xvtoi.good)
wrdata ref_start.dat v(vdda) it1 iref bypb good
.endc
.end
