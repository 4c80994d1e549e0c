* dac_charge: charge exchanged between DAC outputs per transition, outputs held apart, comparator toggling every cycle
.param ts=15.625n td=2n side=1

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

* reference with Rrep in int1_core (outputs, inputs and VCMI held)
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

* clock from the bench through 50 Ohm, 200 ps edges
Vclk clksrc 0 pulse(0 {vdd} {td-100p} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clkin 50
Xclk vdda 0 clkin clk clkb clkbuf

* comparator input +-10 mV about VCM2, sign flipped 1 ns after each falling edge, through 1 kOhm and 1 pF
Vcm cm 0 {0.36*vdd}
Vsp srcp cm pulse(-5m 5m {td+ts/2+1n} 100p 100p {ts-100p} {2*ts})
Vsn cm srcn pulse(-5m 5m {td+ts/2+1n} 100p 100p {ts-100p} {2*ts})
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p

* comparator, switch drive, output buffer
Xcomp vdda 0 inp inn clk d db comparator
Cw_d d 0 20f
Cw_db db 0 20f
Xdout vdda 0 d dout dout_buf
Cdout dout 0 50f
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive

* DAC1 outputs 0.37 V apart about 0.3 vdd, DAC2 about 0.36 vdd; side swaps the sides; 0 V ammeters into the pins
XDAC1 vdda 0 d1p d1n g1p g1n vbdf dac1
XDAC2 vdda 0 d2p d2n g2p g2n vbdf dac2
V1P s1p 0 {0.3*vdd+side*0.185}
V1N s1n 0 {0.3*vdd-side*0.185}
VA1P s1p d1p 0
VA1N s1n d1n 0
V2P s2p 0 {0.36*vdd+side*0.185}
V2N s2n 0 {0.36*vdd-side*0.185}
VA2P s2p d2p 0
VA2N s2n d2n 0

* gear at reltol 1e-3 with steps of at most 50 ps: against reltol 1e-4 and 10 ps steps (CI-8) the charges at tt
* moved from 0.3769 to 0.3781 % (DAC1) and from 0.3926 to 0.3936 % (DAC2); the run took 113 s against 169 s
* for reltol 1e-4 with 50 ps steps, on a loaded machine
* itl1 and itl2 1000: with ngspice's 100 and 50 iterations the operating point at tt went to gmin stepping and
* failed there in the second run; with more iterations the direct Newton solve converges in both runs
.options method=gear reltol=1e-3 itl1=1000 itl2=1000
* starting guess: the operating point of the V-to-I and the bias diode at ss_hot, nodes near the supply taken
* from VDDA. From the zero guess the operating point failed at tt and ss_cold once Rrep came from int1_core's
* extraction (every method, the transient operating point included; design notes, revision 5). The guess does
* not choose a state: the held latches are set by the .ic below, and GOOD is high at every corner.
.nodeset v(ibias)=1.117 v(ibn)=1.117 v(iq)=0.800 v(repb)=0.000 v(rept)=0.800 v(vbc)=1.238 v(vbd1)=1.020
+ v(vbd2)=1.020 v(vbdf)=1.020 v(vbh)={vdd-0.804} v(xvtoi.bypb)={vdd} v(xvtoi.byps)={vdd} v(xvtoi.dah)=0.836
+ v(xvtoi.dal)=0.836 v(xvtoi.dc)=0.837 v(xvtoi.dly)={vdd} v(xvtoi.dlyb)=0.000 v(xvtoi.f1)=0.736
+ v(xvtoi.f2)=0.736 v(xvtoi.fah)=0.006 v(xvtoi.fal)=0.006 v(xvtoi.fc)=0.010 v(xvtoi.ga)=0.333
+ v(xvtoi.gm)=0.395 v(xvtoi.good)={vdd} v(xvtoi.goodb)=0.000 v(xvtoi.gp)={vdd-1.168} v(xvtoi.gp1)={vdd}
+ v(xvtoi.gp2)={vdd} v(xvtoi.gp3)={vdd} v(xvtoi.gt)=0.241 v(xvtoi.gy)=0.457 v(xvtoi.l1)={vdd-0.664}
+ v(xvtoi.l2)={vdd-0.665} v(xvtoi.mbs)={vdd-0.299} v(xvtoi.md)={vdd-0.996} v(xvtoi.mds)={vdd-0.299}
+ v(xvtoi.mq)={vdd-0.997} v(xvtoi.mqc)={vdd-0.997} v(xvtoi.mqcs)={vdd-0.299} v(xvtoi.mqs)={vdd-0.299}
+ v(xvtoi.mr)={vdd-0.997} v(xvtoi.mrs)={vdd-0.299} v(xvtoi.nb)=0.267 v(xvtoi.nbm)={vdd-0.998}
+ v(xvtoi.nbs)=0.209 v(xvtoi.ncm)=0.750 v(xvtoi.ncms)={vdd-0.986} v(xvtoi.ncn)={vdd-1.298} v(xvtoi.ncpd)=1.198
+ v(xvtoi.ncps)={vdd-0.663} v(xvtoi.ncs)=0.448 v(xvtoi.o1)={vdd-1.116} v(xvtoi.oa)={vdd-1.168}
+ v(xvtoi.pb)={vdd-1.124} v(xvtoi.pg)=1.462 v(xvtoi.pn)=0.539 v(xvtoi.prg)=0.645 v(xvtoi.prh)={vdd-1.181}
+ v(xvtoi.pu)={vdd-1.094} v(xvtoi.qc)=0.935 v(xvtoi.qg)=0.678 v(xvtoi.qr)=0.176 v(xvtoi.qs)=0.178
+ v(xvtoi.sr)=0.240 v(xvtoi.su)=0.242 v(xvtoi.ta)={vdd-1.377} v(xvtoi.tc)=1.306 v(xvtoi.th)={vdd-1.349}
+ v(xvtoi.tl)={vdd-1.349} v(xvtoi.vbhg)={vdd-0.804} v(xvtoi.wah)={vdd-1.404} v(xvtoi.wal)={vdd-1.404}
+ v(xvtoi.wc)=1.210 v(xvtoi.xbr2.dt)=0.000 v(xvtoi.xbr3.dt)=0.000 v(xvtoi.xbr4.dt)=0.000 v(xvtoi.xcbc.1)=1.238
+ v(xvtoi.xcbd.1)=1.020 v(xvtoi.xcc.1)={vdd-1.168} v(xvtoi.xdc.1)={vdd} v(xvtoi.xgra1.dt)=0.000
+ v(xvtoi.xgra2.dt)=0.000 v(xvtoi.xgrt.dt)=0.000 v(xvtoi.xq)=0.173 v(xvtoi.xqcr.dt)=0.000 v(xvtoi.xr)=0.453
+ v(xvtoi.xrb0.dt)=0.000 v(xvtoi.xrd0.dt)=0.000 v(xvtoi.xrd1.dt)=0.000 v(xvtoi.xrd2.dt)=0.000
+ v(xvtoi.xrd3.dt)=0.000 v(xvtoi.xrm0.dt)=0.000 v(xvtoi.xrm1.dt)=0.000 v(xvtoi.xrm2.dt)=0.000
+ v(xvtoi.xrm3.dt)=0.000 v(xvtoi.xrnb.dt)=0.000 v(xvtoi.xrq0.dt)=0.000 v(xvtoi.xrqc0.dt)=0.000
+ v(xvtoi.xrr0.dt)=0.000 v(xvtoi.xrr1.dt)=0.000 v(xvtoi.xrr2.dt)=0.000 v(xvtoi.xrr3.dt)=0.000
+ v(xvtoi.xru.dt)=0.000 v(xvtoi.xu)=0.854
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd} v(xcomp.l)=0 v(xcomp.lb)={vdd} v(d)=0 v(db)={vdd}

.csparam vddc={vdd}
.control
set num_threads=1
save clk d db g1p g1n g2p g2n i(va1p) i(va1n) i(va2p) i(va2n)
let tstop = 2e-9 + 12*15.625e-9 + 1e-9
* run a: OUTP above OUTN; run b: swapped
tran 5p $&tstop 0 50p
let gate1 = v(g1p) - v(g1n)
wrdata dac_charge_a.dat i(va1p) i(va1n) i(va2p) i(va2n) gate1
meas tran gh max v(g1p) from=64.5n to=189.5n
meas tran gl min v(g1p) from=64.5n to=189.5n
meas tran gcross find v(g1p) when v(g1p)=v(g1n) cross=3 from=64.5n
let gate_high_v = gh
let gate_low_v = gl
let gate_cross_v = gcross
echo "gate_high_v = $&gate_high_v"
echo "gate_low_v = $&gate_low_v"
echo "gate_cross_v = $&gate_cross_v"
* run b: the four output sources swapped in place, with no reset, so that run b's operating point starts from
* run a's last solution (after a reset, the zero guess failed at tt with the extracted core)
let v1p_b = 0.3*vddc - 0.185
let v1n_b = 0.3*vddc + 0.185
let v2p_b = 0.36*vddc - 0.185
let v2n_b = 0.36*vddc + 0.185
alter @v1p[dc] = $&v1p_b
alter @v1n[dc] = $&v1n_b
alter @v2p[dc] = $&v2p_b
alter @v2n[dc] = $&v2n_b
tran 5p $&tstop 0 50p
let gate1 = v(g1p) - v(g1n)
wrdata dac_charge_b.dat i(va1p) i(va1n) i(va2p) i(va2n) gate1
.endc
.end
