* code_step: I_T1 against 4 I_ref after the trim steps 15 to 2 and 0 to 13 and a toggle 13 to 2 to 13, no clock
* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bias block from the 10 uA IBIAS current
IB vdda ibias 10u
RB vdda ibias 10meg
XBIAS vdda 0 ibias ibn vcm1 vcm2 bias

* trim code at VDDD levels through 1 kOhm, 2 ns edges: 15, then 2 at 20 us, 0 at 60 us, 13 at 100 us, 2 at
* 140 us and back to 13 half a microsecond later (a rewrite that toggles bits within one CHG pulse)
.param te=2n
VT0 t0s 0 pwl(0 {vddd} 20u {vddd} {20u+te} 0 100u 0 {100u+te} {vddd} 140u {vddd} {140u+te} 0 140.5u 0 {140.5u+te} {vddd})
VT1 t1s 0 pwl(0 {vddd} 60u {vddd} {60u+te} 0 140u 0 {140u+te} {vddd} 140.5u {vddd} {140.5u+te} 0)
VT2 t2s 0 pwl(0 {vddd} 20u {vddd} {20u+te} 0 100u 0 {100u+te} {vddd} 140u {vddd} {140u+te} 0 140.5u 0 {140.5u+te} {vddd})
VT3 t3s 0 pwl(0 {vddd} 20u {vddd} {20u+te} 0 100u 0 {100u+te} {vddd} 140u {vddd} {140u+te} 0 140.5u 0 {140.5u+te} {vddd})
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
XTRIM vddat vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
* trim_ls supply current
VIT vdda vddat 0

* VREF through 1 kOhm
VREFS vrefs 0 0.8
RREF vrefs vref 1k

* reference; REPT current read by a 0 V ammeter
XVTOI vdda 0 vref rept repb ibn vbd1 vbd2 vbc iq vbh chg vbdf vtoi
VIREF rept reptl 0

* int1_core carries Rrep; its outputs, inputs and VCMI held at their levels
XINT1 vdda 0 inp inn o1p o1n reptl repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ o1p o1n int1_core
VVCMI vcmi 0 0.8
RINP vcmi inp 1k
RINN vcmi inn 1k
VO1PI o1p 0 {0.3*vdd}
VO1NI o1n 0 {0.3*vdd}
VIQ iq 0 0.8

* switch drive held with D high, both DACs with their outputs held at 0.3 vdd; I_T1 from the OUTP ammeter
VD ds 0 {vdd}
VDB dbs 0 0
RD ds d 100
RDB dbs db 100
XDRV vdda 0 d db vbh g1p g1n g2p g2n dac_drive
XDAC1 vdda 0 d1p d1n g1p g1n vbdf dac1
XDAC2 vdda 0 d2p d2n g2p g2n vbdf dac2
VD1P d1p 0 {0.3*vdd}
VD1N d1n 0 {0.3*vdd}
VD2P d2p 0 {0.3*vdd}
VD2N d2n 0 {0.3*vdd}

.csparam vddc={vdd}
* Gear integration: with the trapezoidal rule at reltol 1e-4 the run stopped at ff_cold 5 us after the 15 to 2
* step (CI-24, trouble with node ibias); reltol 1e-3 ran but read 0.337 % for a step that gear reads as 0.011 %
* (design notes, revision 7)
.options method=gear

.control
set num_threads=1
save i(vd1p) i(viref) v(chg) v(vbd1) v(vbdf) v(xvtoi.bypb) i(vit)
tran 10n 180u
let ratio_err = abs(-i(vd1p)/(4*i(viref)) - 1)
* worst error from 10 us after each judged step to the next step
meas tran step_15_2_err max ratio_err from=30u to=60u
meas tran step_0_13_err max ratio_err from=110u to=140u
meas tran toggle_err max ratio_err from=150.5u to=180u
meas tran chg_15_2 trig v(chg) val=1.5 rise=1 targ v(chg) val=1.5 fall=1
let step_15_2_err_pct = 100*step_15_2_err
let step_0_13_err_pct = 100*step_0_13_err
let toggle_err_pct = 100*toggle_err
let chg_us = 1e6*chg_15_2
* the filter must be released before each judged change, or the steps test nothing but the bypass
meas tran bypb_1 min v(xvtoi.bypb) from=19u to=20u
meas tran bypb_2 min v(xvtoi.bypb) from=99u to=100u
meas tran bypb_3 min v(xvtoi.bypb) from=139u to=140u
let bypb_least = bypb_1
if bypb_2 < bypb_least
  let bypb_least = bypb_2
end
if bypb_3 < bypb_least
  let bypb_least = bypb_3
end
let released_frac = bypb_least/vddc
* CHG pulses over the run, one for each code change (the toggle's two changes make one), and trim_ls's
* current at code 2
let above = v(chg) gt 0.5*vddc
let n = length(above)
let rises = above[1,n-1] gt above[0,n-2]
let chg_pulses = floor(mean(rises)*(n - 1) + 0.5)
meas tran itrim avg i(vit) from=35u to=60u
let trim_idd_ua = 1e6*itrim
* settling: end of the last sample out of 1 %
let settle_15_2_us = 0
let settle_0_13_us = 0
let k = length(time) - 1
while k > 0
  if time[k] < 60u & time[k] > 20u & ratio_err[k] > 0.01 & settle_15_2_us = 0
    let settle_15_2_us = 1e6*(time[k] - 20u)
  end
  if time[k] > 100u & time[k] < 140u & ratio_err[k] > 0.01 & settle_0_13_us = 0
    let settle_0_13_us = 1e6*(time[k] - 100u)
  end
  let k = k - 1
end
echo "step_15_2_err_pct = $&step_15_2_err_pct"
echo "step_0_13_err_pct = $&step_0_13_err_pct"
echo "toggle_err_pct = $&toggle_err_pct"
echo "released_frac = $&released_frac"
echo "settle_15_2_us = $&settle_15_2_us"
echo "settle_0_13_us = $&settle_0_13_us"
echo "chg_us = $&chg_us"
echo "chg_pulses = $&chg_pulses"
echo "trim_idd_ua = $&trim_idd_ua"
wrdata code_step.dat -i(vd1p) i(viref) v(chg) v(vbdf)
.endc
.end
