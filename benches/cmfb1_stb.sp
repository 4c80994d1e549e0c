* cmfb1_stb: CMFB1 loop gain of int1_core at code 8, Middlebrook voltage injection at both sense gates
.include circuits/saffron_dsm.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias, reference and trim code 8
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Xvtoi vdda 0 vref rept repb ibn vbd1 vbd2 vbc vcmi vbh chg vbdf vtoi
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3src 0 {vddd}
Rt3 t3src t3 1k

* differential input riding on VCMI, 1 kOhm and 1 pF per pin
Vin vd 0 dc 0
Esp srcp vcmi vd 0 0.5
Esn srcn vcmi vd 0 -0.5
Rsp srcp inp 1k
Rsn srcn inn 1k
Cpp inp 0 1p
Cpn inn 0 1p

Xint1 vdda 0 inp inn outp outn rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ senp senn int1_core

* loop opened in series with the sense gates: 1 V in phase on both (CM injection)
Vstbp outp senp dc 0 ac 1
Vstbn outn senn dc 0 ac 1

* floating C1 and the wire estimates as in the top, 1 MH inductor holding the DC
XC1 outp outn c1_float
Cw_outp outp 0 15f
Cw_outn outn 0 15f
Lh outp outn 1e6

* DAC1 static, D high: sinks I_T1 from OUTP
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
Xdac1 vdda 0 outp outn g1p g1n vbdf dac1
Vd dsrc 0 {vdd}
Rd dsrc d 50
Vdb dbsrc 0 0
Rdb dbsrc db 50

* next stage: int2 (its input pair on OUTP/OUTN, its resonator into OUTP/OUTN as in the top);
* v2 held at zero (10 uF) and its DC by 1 MH, so the resonator adds its bias current only
Xint2 vdda 0 outp outn v2p v2n outp outn vcm2 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 int2_core
Lh2 v2p v2n 1e6
Ch2 v2p v2n 10u

.control
set num_threads=1
* the gate side is a small capacitance, far above the output node's impedance, so T = -v(out)/v(gate)
ac dec 20 10 1g
let vret = v(outp) + v(outn)
let vinj = v(senp) + v(senn)
wrdata stb.dat vret vinj
.endc
.end
