* noise: input-referred noise of both integrators, DAC cells static at mid-code current, outputs held by inductors
.include circuits/saffron_dsm.spice
.param ts=15.625n

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias, trim code 8, reference
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3src 0 {vddd}
Rt3 t3src t3 1k
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Xvtoi vdda 0 vref rept repb ibn vbd1 vbd2 vbc vcmi vbh chg vbdf vtoi

* input source on VCMI; its 1 kOhm resistors are made noiseless so the figure is the macro's own
Vsp srcp vcmi dc 0 ac 1
Vsn srcn vcmi dc 0
Rsp srcp inp 1k noisy=0
Rsn srcn inn 1k noisy=0
Csp inp 0 1p
Csn inn 0 1p

* integrators as in the top level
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

* DACs static with D high: each whole tail on one side
Xdrv vdda 0 dhi dlo vbh g1p g1n g2p g2n dac_drive
Xdac1 vdda 0 v1p v1n g1p g1n vbdf dac1
Xdac2 vdda 0 v2p v2n g2p g2n vbdf dac2
Vdhi dhi 0 {vdd}
Vdlo dlo 0 0

* comparator as the load of the second integrator, clock held low
Xcomp vdda 0 v2p v2n clkl d db comparator
Vclkl clkl 0 0

* DC held by noiseless inductors, open from 1 kHz up
L1 v1p v1n 1Meg
L2 v2p v2n 1Meg

.control
set num_threads=1
op
* operating point that the noise is taken at: both CMs at their references, every signal device saturated
let cm1_err_mv = 1000*((v(v1p)+v(v1n))/2 - v(vcm1))
let cm2_err_mv = 1000*((v(v2p)+v(v2n))/2 - v(vcm2))
let mp1 = v(xint1.a) - v(v1p) - @n.xint1.xp1.nsg13_hv_pmos[vdss]
let mp2 = v(xint1.b) - v(v1n) - @n.xint1.xp2.nsg13_hv_pmos[vdss]
let mp3 = v(xint1.c) - v(xint1.b) - @n.xint1.xp3.nsg13_hv_pmos[vdss]
let mp4 = v(xint1.d) - v(xint1.a) - @n.xint1.xp4.nsg13_hv_pmos[vdss]
let ml1 = v(v1p) - v(xint1.sp) - @n.xint1.xml1.nsg13_hv_nmos[vdss]
let ml2 = v(v1n) - v(xint1.sn) - @n.xint1.xml2.nsg13_hv_nmos[vdss]
let mg1 = v(xint2.sp) - v(v2n) - @n.xint2.xin_p.nsg13_hv_pmos[vdss]
let mg2 = v(xint2.sn) - v(v2p) - @n.xint2.xin_n.nsg13_hv_pmos[vdss]
let sat_margin_v = min(min(min(mp1, mp2), min(mp3, mp4)), min(min(ml1, ml2), min(mg1, mg2)))
echo "cm1_err_mv = $&cm1_err_mv"
echo "cm2_err_mv = $&cm2_err_mv"
echo "sat_margin_v = $&sat_margin_v"
ac dec 20 1k 10Meg
* gains from the input pin to each integrator at 100 kHz: the resonator loop holds v1 down there
let g1db = db(v(v1p)-v(v1n))
let g2db = db(v(v2p)-v(v2n))
meas ac gain1_100k_db find g1db at=100k
meas ac gain2_100k_db find g2db at=100k
noise v(v2p,v2n) vsp dec 20 1k 1Meg 1
setplot noise2
* the integrated totals are rms values
let vn_uvrms = inoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
print all > noise_totals.txt
.endc
.end
