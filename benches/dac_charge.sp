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
* KLU in place of Sparse: the same figures at the four corners, at ss_cold in about half the time (design
* notes, revision 7)
.options klu
* starting guess of the V-to-I and the bias diode (the include says why); the comparator's latches are set by
* the .ic
.include benches/vtoi_guess.inc
.nodeset v(iq)=0.800
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd} v(xcomp.l)=0 v(xcomp.lb)={vdd} v(d)=0 v(db)={vdd}

.csparam vddc={vdd}
.control
set num_threads=1
save clkin clk d db g1p g1n g2p g2n i(va1p) i(va1n) i(va2p) i(va2n)
let tstop = 2e-9 + 12*15.625e-9 + 1e-9
* run a: OUTP above OUTN; run b: swapped
tran 5p $&tstop 0 50p
let gate1 = v(g1p) - v(g1n)
wrdata dac_charge_a.dat i(va1p) i(va1n) i(va2p) i(va2n) gate1
* waveforms for the edge times against CLKIN
wrdata dac_charge_edges.dat v(clkin) v(d) v(g1p) v(g1n) v(g2p) v(g2n)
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
