.include circuits/saffron_dsm.spice
.param ts=15.625n
.param tramp=1u

.include benches/loop_solver.inc
* KLU in place of Sparse, for its cost: 19 % less time over the first 1.5 us at tt and the same settling times at
* the four corners. The start-up begins at zero supply (uic), so it has none of the operating points that KLU
* fails to find from mod_dc's .ic state (design notes, revision 7)
.options klu

* supplies, bias current and reference ramp together; VDDD may start late
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 {tvddd+1n} 0 {tvddd+1n+tramp} {vddd})

* bias, trim code 8, reference
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Ibias vdda ibias pwl(0 0 {tramp} 10u)
Rbias vdda ibias 10Meg
Cbias ibias 0 1p  ; pad and wire of the bias source
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 vddd t3 1k
Vref vrefsrc 0 pwl(0 0 {tramp} 0.8)
Rref vrefsrc vref 1k
Xvtoi vdda 0 vref rept_v repb ibn vbd1 vbd2 vbc vcmi vbh chg vbdf vtoi
Vrept rept_v rept 0

* input at zero on VCMI
Vsp srcp vcmi 0
Vsn srcn vcmi 0
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p

* loop as in the top level, DAC1's tail current through an ammeter
Xint1 vdda 0 inp inn v1p v1n rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ v1p v1n int1_core
XC1 v1p v1n c1_float
Xint2 vdda 0 v1p v1n v2p v2n v1p v1n vcm2 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 int2_core
XC2 v2p v2n 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 c2_rz
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
Xdac1 vdda dac1gnd v1p v1n g1p g1n vbdf dac1
Vit1 dac1gnd 0 0
Xdac2 vdda 0 v2p v2n g2p g2n vbdf dac2
Xclk vdda 0 clk clki clkbi clkbuf
* clock source on VDDA: its edges reach the ramping supply, no higher
Vclku clku 0 pulse(0 1 {ts} 200p 200p {ts/2-200p} {ts})
Bclk clksrc 0 v=v(clku)*v(vdda)
Rclk clksrc clk 50
Xcomp vdda 0 v2p v2n clki d db comparator
Xdout vdda 0 d dout dout_buf
Cdout dout 0 50f

.control
set num_threads=1
save v(vdda) v(v1p) v(v1n) v(v2p) v(v2n) v(vcm1) v(vcm2) v(rept) v(vref) i(vit1) i(vrept) v(xvtoi.bypb)
* the record ends 10.6 us after VDDA reaches 90 % (0.9 us), so that a run still moving at 10 us reads above
* the 10 us limit; the filter's release comes later than this at every sign-off corner
tran 50p 11.5u 0 0.5n uic
let vsupply = v(vdda)
let it1 = i(vit1)
let iref = i(vrept)
let cm1 = (v(v1p)+v(v1n))/2 - v(vcm1)
let cm2 = (v(v2p)+v(v2n))/2 - v(vcm2)
let v2cm = (v(v2p)+v(v2n))/2
let vrep = v(rept) - v(vref)
let bypb = v(xvtoi.bypb)
wrdata startup.dat vsupply it1 iref cm1 cm2 vrep bypb v2cm
.endc
