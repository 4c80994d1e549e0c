* startup_vddd: reference start-up with VDDD 5 us after VDDA on the bias-chain deck; trim_ls holds code 8 until then
.include benches/ref_start.inc

* supplies, bias current and reference; VDDA ramps in 1 us as in the startup deck
.param tramp=1u
.param tvddd=5u
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 {tvddd} 0 {tvddd+tramp} {vddd})
Ibias vdda ibias pwl(0 0 {tramp} 10u)
Vref vrefsrc 0 pwl(0 0 {tramp} 0.8)

.control
set num_threads=1
save v(vdda) i(vit1) i(viref) v(xvtoi.bypb) v(xvtoi.good)
* the record runs past the filter's release, 0.1 to 0.7 ms after GOOD, by the held margin
tran 50n 1m 0 200n uic
let it1 = -i(vit1)
let iref = i(viref)
let bypb = v(xvtoi.bypb)
let good = v(xvtoi.good)
wrdata ref_start.dat v(vdda) it1 iref bypb good
.endc
.end
