* vtoi_stb: V-to-I loop gain at code 8 (Tian probe inside vtoi at the op-amp output), phase margin.
* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* bias block from the 10 uA IBIAS current
IB vdda ibias 10u
RB vdda ibias 10meg
XBIAS vdda 0 ibias ibn vcm1 vcm2 bias
* trim code 8 from VDDD-level sources through 1 kOhm
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 {vddd}
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
XTRIM vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
* VREF through 1 kOhm
VREFS vrefs 0 0.8
RREF vrefs vref 1k
* device under test; probe: run 1 voltage injection, run 2 current injection
XVTOI vdda 0 vref rept repb ibn vbd1 vbd2 vbc iq vbh chg vbdf vtoi stbv={pv} stbi={pi}
.param pv=1 pi=0
* int1_core carries the replica ladder Rrep; its outputs, inputs and VCMI are held at their levels
XINT1 vdda 0 inp inn o1p o1n rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ o1p o1n int1_core
VVCMI vcmi 0 0.8
RINP vcmi inp 1k
RINN vcmi inn 1k
VO1PI o1p 0 {0.3*vdd}
VO1NI o1n 0 {0.3*vdd}
* IQ sink held at 0.8 V
VIQ iq 0 0.8
* both DACs, switches static (D high: tail from OUTP), outputs held at 0.3 vdd
VD d 0 {vdd}
VDB db 0 0
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
XDAC1 vdda 0 d1p d1n g1p g1n vbdf dac1
XDAC2 vdda 0 d2p d2n g2p g2n vbdf dac2
VD1P d1p 0 {0.3*vdd}
VD1N d1n 0 {0.3*vdd}
VD2P d2p 0 {0.3*vdd}
VD2N d2n 0 {0.3*vdd}

.control
set num_threads=1
* run 1: voltage injection
ac dec 20 10 1g
* run 2: current injection
alterparam pv=0
alterparam pi=1
reset
ac dec 20 10 1g
* probe between the op-amp output (oa) and the pass gate (gp): voltage run 1, current run 2
let vret = ac1.v(xvtoi.oa)
let vinj = ac1.v(xvtoi.gp)
let iprobe = i(v.xvtoi.vstb)
wrdata stb.dat vret vinj iprobe
.endc
.end
