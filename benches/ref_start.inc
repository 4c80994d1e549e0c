* reduced deck for the reference start-up cases: bias, trim, vtoi, Rrep and both DACs held, no clock
* The including deck supplies Vdda, Vddd, Ibias and Vref and runs the transient.

.options method=gear

* bias block, IBIAS from the including deck
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Rbias vdda ibias 10Meg
* pad and wire of the bias source: 1 pF behind 100 Ohm. With the 1 pF on the pin itself the 100 us ramp stopped
* on a collapsed timestep (trouble with node ibias) at tt (VDDA 1.1 V) and at ff_cold (1.27 V), and at ff_cold
* still did with KLU or with vntol 10 uV
Cbias ibp 0 1p
Rbw ibp ibias 100

* trim code 8 through 1 kOhm
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 vddd t3 1k

* reference with Rrep in int1_core, I_ref by ammeter; int1_core's pins held at their levels
Rref vrefsrc vref 1k
Xvtoi vdda 0 vref rept repb ibn vbd1 vbd2 vbc vcmi vbh chg vbdf vtoi
Viref rept reptl 0
Xint1 vdda 0 inp inn o1p o1n reptl repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ o1p o1n int1_core
Evcmi vcmis 0 vref 0 1
Rvcmi vcmis vcmi 1k
Rinp vcmi inp 1k
Rinn vcmi inn 1k
Eo1 o1s 0 vdda 0 0.3
Ro1p o1s o1p 100
Ro1n o1s o1n 100

* switch drive with D high, DACs into outputs held at 0.3 VDDA; I_T1 from the OUTP ammeter
Rd vdda d 100
Rdb db 0 100
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
Xdac1 vdda 0 d1p d1n g1p g1n vbdf dac1
Xdac2 vdda 0 d2p d2n g2p g2n vbdf dac2
Vit1 d1p o1s 0
Rd1n o1s d1n 100
Rd2p o1s d2p 100
Rd2n o1s d2n 100

