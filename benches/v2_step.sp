* v2_step: step of v2 at DAC2's edges beyond DAC2's own Rz step and C2 ramp (review G4), code 8
.param ts=15.625n td=2n

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bias, trim code 8 from VDDD-level sources through 1 kOhm
IB vdda ibias 10u
RB vdda ibias 10meg
XBIAS vdda 0 ibias ibn vcm1 vcm2 bias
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

* reference with Rrep in int1_core (its outputs, inputs and VCMI held)
VREFS vrefs 0 0.8
RREF vrefs vref 1k
XVTOI vdda 0 vref rept repb ibn vbd1 vbd2 vbc iq vbh chg vbdf vtoi
XINT1 vdda 0 inp1 inn1 o1p o1n rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ o1p o1n int1_core
VVCMI vcmi 0 0.8
RINP vcmi inp1 1k
RINN vcmi inn1 1k
VO1PI o1p 0 {0.3*vdd}
VO1NI o1n 0 {0.3*vdd}
VIQ iq 0 0.8

* v1 at rest: 1 kOhm a side from 0.3 vdd with C1 across, Gm2's input and the resonator's output on it
Rv1p o1p v1p 1k
Rv1n o1n v1n 1k
XC1 v1p v1n c1_float
Cw_v1p v1p 0 15f
Cw_v1n v1n 0 15f

* second integrator with C2 and Rz, loaded as at the top level
Xint2 vdda 0 v1p v1n v2p v2n v1p v1n vcm2 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 int2_core
XC2 v2p v2n 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 c2_rz
Cw_v2p v2p 0 10f
Cw_v2n v2n 0 10f

* the comparator's input load on v2, its clock held low (reset) so that its kick stays out of the step
Xload vdda 0 v2p v2n 0 dload dbload comparator
Cw_dl dload 0 20f
Cw_dbl dbload 0 20f

* clock from the bench through 50 Ohm, 200 ps edges
Vclk clksrc 0 pulse(0 {vdd} {td-100p} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clkin 50
Xclk vdda 0 clkin clk clkb clkbuf

* D/DB from a comparator of their own, input +-5 mV about VCM2 through 1 kOhm and 1 pF, sign flipped
* 1 ns after every second falling edge, so every bit lasts two clock periods
Vcm cm 0 {0.36*vdd}
Vsp srcp cm pulse(-5m 5m {td+ts/2+1n} 100p 100p {2*ts-100p} {4*ts})
Vsn cm srcn pulse(-5m 5m {td+ts/2+1n} 100p 100p {2*ts-100p} {4*ts})
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p
Xcomp vdda 0 inp inn clk d db comparator
Cw_d d 0 20f
Cw_db db 0 20f
Xdout vdda 0 d dout dout_buf
Cdout dout 0 50f

* switch drive with both DACs; DAC1 on held outputs at the first integrator's common mode
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
XDAC1 vdda 0 h1 h1 g1p g1n vbdf dac1
VH1 h1 0 {0.3*vdd}
XDAC2 vdda 0 v2p v2n g2p g2n vbdf dac2

.options method=gear reltol=1e-3 itl1=1000 itl2=1000
* KLU in place of Sparse: the same figures at the four corners, at ss_cold in about half the time (design
* notes, revision 7)
.options klu
* starting guess of the V-to-I and the bias diode; v2 held together at VCM2 for the operating point, since DAC2's
* current on one side would otherwise rail the second integrator
.include benches/vtoi_guess.inc
.nodeset v(iq)=0.800
.ic v(v2p)={0.36*vdd} v(v2n)={0.36*vdd}
* CMFB2's integrating node within 0.15 V of where it settles (0.9 V at ff_cold, 1.18 V at ss_hot). Left free,
* it ran to the rail while the outputs were held, and v2's common mode sat 0.75 V low all run at ff_cold.
.ic v(xint2.z)=1.05
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd} v(xcomp.l)=0 v(xcomp.lb)={vdd} v(d)=0 v(db)={vdd}

.control
set num_threads=1
save clkin d g2p g2n v2p v2n xc2.zp xc2.zn @n.xdac2.xsp.nsg13_hv_nmos[ids] @n.xdac2.xsn.nsg13_hv_nmos[ids]
let tstop = 2e-9 + 11*15.625e-9
tran 5p $&tstop 0 50p
let vc2 = v(xc2.zp) - v(xc2.zn)
let v2 = v(v2p) - v(v2n)
let idac = @n.xdac2.xsp.nsg13_hv_nmos[ids] - @n.xdac2.xsn.nsg13_hv_nmos[ids]
wrdata v2_step.dat vc2 v2 idac v(clkin) v(g2p) v(g2n)
.endc
.end
