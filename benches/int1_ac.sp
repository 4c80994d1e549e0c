* int1_ac: first integrator AC at code 8: C1, DAC1 static, int2 attached, outputs held by a 1 MH inductor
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
Vin vd 0 dc 0 ac 1
Esp srcp vcmi vd 0 0.5
Esn srcn vcmi vd 0 -0.5
Rsp srcp inp 1k
Rsn srcn inn 1k
Cpp inp 0 1p
Cpn inn 0 1p

Xint1 vdda 0 inp inn outp outn rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ outp outn int1_core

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

* C1 value at this corner, measured on a separate copy of it
XCm cm 0 c1_float
Vcm cm 0 dc 0 ac 0

.control
set num_threads=1
op
let load_sat_margin_v = @n.xint1.xml1.nsg13_hv_nmos[vds] - 0.18 - @n.xint1.xml1.nsg13_hv_nmos[vdss]
let iload_ua = 1e6*@n.xint1.xml1.nsg13_hv_nmos[ids]
let vout_cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm1))
echo "load_sat_margin_v = $&load_sat_margin_v"
echo "iload_ua = $&iload_ua"
echo "vout_cm_mv = $&vout_cm_mv"
ac dec 20 10 100meg
let h = abs(v(outp, outn)/v(inp, inn))
meas ac fu1_hz find frequency when h=1
let fu1_mhz = fu1_hz/1e6
let dcgain_db = db(vecmax(h))
echo "fu1_mhz = $&fu1_mhz"
echo "dcgain_db = $&dcgain_db"
alter @vin[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 1meg 1meg
let c1_pf = 1e12*abs(i(vcm))/(2*pi*1e6)
echo "c1_pf = $&c1_pf"
.endc
.end
