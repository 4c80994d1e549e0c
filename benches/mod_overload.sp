* mod_overload: whole modulator held at +1.2 FS for 100 cycles and released, cycles until normal operation
.include circuits/saffron_dsm.spice

.param ts=15.625n

.include benches/loop_solver.inc
.include benches/loop_convert.inc

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* DUT
Xdut vdda 0 vddd inp inn vcmi vref ibias clk t0 t1 t2 t3 dout saffron_dsm

* input: +1.2 FS (0.96 V differential) on VCMI from cycle 40 to cycle 140, with 5 ns edges at both ends, through
* 1 kOhm and 1 pF per pin; zero before and after
.param ton={40*ts} toff={140*ts} tedge=5n vover=0.96
Vsp srcp vcmi pwl(0 0 {ton} 0 {ton+tedge} {vover/2} {toff} {vover/2} {toff+tedge} 0)
Vsn srcn vcmi pwl(0 0 {ton} 0 {ton+tedge} {-vover/2} {toff} {-vover/2} {toff+tedge} 0)
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p

* reference, bias current, clock
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
* starting guess for the bias diode, as in mod_loop.inc
.nodeset v(ibias)=1.1 v(xdut.ibn)=1.1
Vclk clksrc 0 pulse(0 {vdd} {ts} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clk 50

* trim code 8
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
* loop start as in mod_loop.inc: integrators at their references, v2 5 mV positive, both latches holding a one
.ic v(xdut.v1p)={0.3*vdd} v(xdut.v1n)={0.3*vdd} v(xdut.v2p)={0.36*vdd+5m} v(xdut.v2n)={0.36*vdd-5m}
.ic v(xdut.xcomp.q)={vdd} v(xdut.xcomp.qb)=0 v(xdut.xcomp.l)={vdd} v(xdut.xcomp.lb)=0
.ic v(xdut.xcomp.di)=0 v(xdut.xcomp.dbi)={vdd} v(xdut.d)={vdd} v(xdut.db)=0

.control
set num_threads=1
save v(vdda) v(inp) v(inn) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
* 100 cycles after the removal: a recovery of up to 36 cycles is followed by the 64 held cycles that judge it
tran 20p 3.75u 0 0.5n
wrdata mod_overload.dat v(vdda) v(inp) v(inn) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
