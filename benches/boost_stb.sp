* boost_stb: Gm2's boost loop (Tian's probe at the INP side's main gate) and Gm2's phase lag at 32 MHz, code 8, outputs held together
.param vd=0 v2d=0 c0=0 c1=0 c2=0 c3=1 vinj=0 iinj=0 vac=1

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias and trim (code from the c0..c3 bits)
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
Vt0 t0src 0 {c0*vddd}
Vt1 t1src 0 {c1*vddd}
Vt2 t2src 0 {c2*vddd}
Vt3 t3src 0 {c3*vddd}
Rt0 t0src t0 1k
Rt1 t1src t1 1k
Rt2 t2src t2 1k
Rt3 t3src t3 1k

* reference chain for DAC2: vtoi on int1's Rrep, int1 outputs held at 0.3 vdd
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Xvtoi vdda 0 vref rept repb ibn vbd1 vbd2 vbc vcmi vbh chg vbdf vtoi
Vip ipsrc vcmi 0
Rip ipsrc i1p 1k
Rin ipsrc i1n 1k
Xint1 vdda 0 i1p i1n v1p v1n rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ v1p v1n int1_core
Vh1 hold1 0 {0.3*vdd}
Vo1p hold1 v1p 0
Vo1n hold1 v1n 0

* differential input about VCM1 through 1 kOhm per pin
Vsp srcp vcm1 dc 0 ac {vac/2}
Vsn srcn vcm1 dc 0 ac {-vac/2}
Rsp srcp inp 1k
Rsn srcn inn 1k

* outputs held together (v2 = v2d applied here), their common mode left to CMFB2; resonator outputs held at 0.3 vdd
* CMFB2 integrates its CM error, so a CM held by a source would drive its integrating node to a rail.
Rh2 hold2 0 1G
Vhp hold2 outp {-v2d/2}
Vhn hold2 outn {v2d/2}
Vrp hold1 resp 0
Vrn hold1 resn 0

Xint2 vdda 0 inp inn outp outn resp resn vcm2 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 int2_core
+ bstv={vinj} bsti={iinj}

* DAC2 on the held outputs, D high through 50 Ohm
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
Xdac2 vdda 0 outp outn g2p g2n vbdf dac2
Vd dsrc 0 {vdd}
Rd dsrc d 50
Vdb dbsrc 0 0
Rdb dbsrc db 50

.control
set num_threads=1
op

* Gm2 over frequency: differential current into the held outputs per volt of input
ac dec 40 1k 100Meg
let gm2 = i(vhn) - i(vhp)
let lag = 180/pi*(cph(gm2[0]) - cph(gm2))
meas ac gm2_lag_32m_deg find lag at=32Meg
meas ac gm2_lag_1m_deg find lag at=1Meg

* boost loop: run 1 voltage injection, run 2 current injection
alterparam vac=0
alterparam vinj=1
reset
ac dec 40 10k 10G
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10k 10G
let vret = ac2.v(xint2.gp)
let vinj = ac2.v(xint2.gpm)
let iprobe = i(v.xint2.vbst)
wrdata stb.dat vret vinj iprobe
.endc
.end
