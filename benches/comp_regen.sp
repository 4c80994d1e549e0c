* comp_regen: comparator regeneration over v2's common-mode range, fed by the second integrator's own outputs
.param ts=15.625n td=2n
.param cmset=1.2 vdset=1m
.include benches/loop_solver.inc
* KLU in place of Sparse: the same figures at the four corners, at ss_cold in two-thirds of the time (design
* notes, revision 7)
.options klu

* supplies, bias current
Vdda vdda 0 {vdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
.nodeset v(ibias)=1.1 v(ibn)=1.1
Xbias vdda 0 ibias ibn vcm1 vcm2_bias bias

* first integrator's outputs at VCM1 behind 1 kOhm, with C1
Vv1 v1src 0 {0.3*vdd}
Rv1p v1src v1p 1k
Rv1n v1src v1n 1k
XC1 v1p v1n c1_float
Cw_v1p v1p 0 15f
Cw_v1n v1n 0 15f

* Second integrator at code 8 as the comparator's source. Its CMFB2 reference is the swept CM behind 10 kOhm
* (in place of the bias cell's VCM2), so that CMFB2 itself holds v2 at the CM under test and the kick meets
* the integrator's own output nodes.
Vcm cmsrc 0 {cmset}
Rcm cmsrc vcm2 10k
Ccm vcm2 0 1p
Xint2 vdda 0 v1p v1n v2p v2n v1p v1n vcm2 ibn
+ s0 s0 s0 s0 s0 s0 s0 s0 s1 s0 s0 s0 s0 s0 s0 s0
+ s1 s1 s1 s1 s1 s1 s1 s1 s0 s1 s1 s1 s1 s1 s1 s1 int2_core
Rsel1 vdda s1 1k
Rsel0 s0 0 1k
XC2 v2p v2n 0
+ s0 s0 s0 s0 s0 s0 s0 s0 s1 s0 s0 s0 s0 s0 s0 s0 c2_rz
Cw_v2p v2p 0 10f
Cw_v2n v2n 0 10f

* Input at the CM under test behind 20 kOhm each side. It sets v2 at the operating point, and it pulls the CM
* below the floor that CMFB2 reaches alone with DAC2 off (0.88 V at tt), as DAC2 and the loop do in start-up and
* overload. The set values lie below the CMs reached because int2_core pushes back. During the run C2 and the
* integrator's own nodes hold v2 as in the loop, since 20 kOhm is slow against a decision.
Vdp vdp cmsrc {vdset/2}
Vdn cmsrc vdn {vdset/2}
Rdp vdp v2p 20k
Rdn vdn v2n 20k

* clock through 50 Ohm into the clock buffer, as at the macro's pin
Vclk clksrc 0 pulse(0 {vdd} {td-100p} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clk 50
Xclk vdda 0 clk clki clkbi clkbuf
Cw_clk clki 0 10f

* comparator with its loads in the loop: dac_drive, both DACs (tails off, DAC1's outputs held at VCM1), dout_buf
Xcomp vdda 0 v2p v2n clki d db comparator
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
Rbh1 vdda vbh 50k
Rbh2 vbh 0 100k
Cbh vbh 0 2p
Xdac1 vdda 0 h1 h1 g1p g1n voff dac1
Xdac2 vdda 0 v2p v2n g2p g2n voff dac2
Vh1 h1 0 {0.3*vdd}
Voff voff 0 0
Cw_d d 0 20f
Cw_db db 0 20f
Xdout vdda 0 d dout dout_buf
Cdout dout 0 50f

* latches hold the old bit, the opposite of the input's sign, so that a late decision repeats it
.ic v(xcomp.q)={vdset > 0 ? 0 : vdd} v(xcomp.qb)={vdset > 0 ? vdd : 0}
.ic v(xcomp.l)={vdset > 0 ? 0 : vdd} v(xcomp.lb)={vdset > 0 ? vdd : 0}
.ic v(d)={vdset > 0 ? 0 : vdd} v(db)={vdset > 0 ? vdd : 0}

.control
set num_threads=1
* three decisions a run at each CM set (about 0.04 to 1.7 V reached at ss_cold), at about 1 mV and 100 mV of each sign
foreach cm -0.5 -0.35 -0.2 0.0 0.3 0.6 0.9 1.1 1.3 1.45 1.6 1.75
  foreach vd 1.8m -1.8m 0.13 -0.13
    alterparam cmset = $cm
    alterparam vdset = $vd
    reset
    save vdda clki v2p v2n xcomp.sap xcomp.san xcomp.q xcomp.qb d
    * steps of at most 100 ps: the truncation-error control sets the steps through a regeneration, and 20 ps
    * everywhere cost 40 % more with the same figures to 0.01 ns (three CMs at tt, design notes)
    tran 10p 48.875n 0 100p
    let vsup = v(vdda)
    let vclk = v(clki)
    let vp = v(v2p)
    let vn = v(v2n)
    let vsap = v(xcomp.sap)
    let vsan = v(xcomp.san)
    let vq = v(xcomp.q)
    let vqb = v(xcomp.qb)
    let vout = v(d)
    wrdata comp_regen_{$cm}_{$vd}.dat vsup vclk vp vn vsap vsan vq vqb vout
    destroy all
  end
end
.endc
.end
