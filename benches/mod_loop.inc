.include circuits/saffron_dsm.spice

.param ts=15.625n

* No KLU: from the .ic state KLU finds no operating point at ss_cold (a singular matrix at the V-to-I's delay node,
* then at PSP's internal noise nodes of off devices), and with reltol 2e-3 it stopped at ss_hot at 3.49 us
* (design notes, revisions 4 and 7). mod_overload starts the same way and keeps Sparse too.
.include benches/loop_solver.inc

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* DUT
Xdut vdda 0 vddd inp inn vcmi vref ibias clk t0 t1 t2 t3 dout saffron_dsm

* input: differential source riding on VCMI (DC vin plus a tone of amplitude vamp), 1 kOhm and 1 pF per pin
Vsp srcp vcmi sin({vin/2} {vamp/2} {fin})
Vsn srcn vcmi sin({-vin/2} {-vamp/2} {fin})
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p

* reference, bias current, clock
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
* starting guess for the bias diode: from 0 V the diode conducts nothing, the first Newton step puts IBIAS near
* 100 V and in mismatch sample 3 every operating-point method failed from there (design notes, revision 5)
.nodeset v(ibias)=1.1 v(xdut.ibn)=1.1
Vclk clksrc 0 pulse(0 {vdd} {ts} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clk 50

* trim code, 8 unless set (signoff sim ... --at code=0)
.param code=8
Vt0 t0src 0 {vddd*(code-2*floor(code/2))}
Vt1 t1src 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vt2 t2src 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vt3 t3src 0 {vddd*(floor(code/8)-2*floor(code/16))}
Rt0 t0src t0 1k
Rt1 t1src t1 1k
Rt2 t2src t2 1k
Rt3 t3src t3 1k
Cdout dout 0 50f
* loop start: the operating point is solved with both integrators at their references, v2 10 mV positive and
* both latches holding a one (D high, DB low), which is a consistent state while CLK is low; 100 cycles settle
* before the first counted bit. With v2 exactly balanced the first decisions were metastable, and with chgtol
* 0.01 fC the retiming and SR latches' Newton iterates diverged 4 ns after the third edge at ff_cold; at 0.05 fC
* the balanced start converted there too (design notes, revision 5).
.ic v(xdut.v1p)={0.3*vdd} v(xdut.v1n)={0.3*vdd} v(xdut.v2p)={0.36*vdd+5m} v(xdut.v2n)={0.36*vdd-5m}
.ic v(xdut.xcomp.q)={vdd} v(xdut.xcomp.qb)=0 v(xdut.xcomp.l)={vdd} v(xdut.xcomp.lb)=0
.ic v(xdut.xcomp.di)=0 v(xdut.xcomp.dbi)={vdd} v(xdut.d)={vdd} v(xdut.db)=0
