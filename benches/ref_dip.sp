* ref_dip: VDDA dips to 2.6 V and back (10 us each way) from the operating point; IBIAS and VREF hold
.include benches/ref_start.inc

* supplies, bias current and reference
Vdda vdda 0 pwl(0 {vdd} 20u {vdd} 30u 2.6 40u {vdd})
Vddd vddd 0 {vddd}
Ibias vdda ibias 10u
Vref vrefsrc 0 0.8

.control
set num_threads=1
save v(vdda) i(vit1) i(viref) v(xvtoi.bypb) v(xvtoi.good)
tran 50n 1.2m 0 200n
let it1 = -i(vit1)
let iref = i(viref)
let bypb = v(xvtoi.bypb)
let good = v(xvtoi.good)
wrdata ref_start.dat v(vdda) it1 iref bypb good
.endc
.end
