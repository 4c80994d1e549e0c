* comp_stress: 1280 comparator decisions within 0.5 mV of metastability, the solver settings of the loop decks
.param ts=15.625n

* supplies, clock through 50 Ohm
Vdda vdda 0 {vdd}
Vclk clksrc 0 pulse(0 {vdd} {ts} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clkin 50
Xclk vdda 0 clkin clk clkb clkbuf

* differential input at VCM2, a 0.5 mV peak sine unrelated to the clock, through 1 kOhm and 1 pF per pin
Vcm cm 0 {0.36*vdd}
Vsp srcp cm sin(0 0.25m 1.2345meg)
Vsn cm srcn sin(0 0.25m 1.2345meg)
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p

* loads as in comp_edge: dac_drive with both DACs' switches, dout_buf, wire estimates
Xcomp vdda 0 inp inn clk d db comparator
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
Rbh1 vdda vbh 50k
Rbh2 vbh 0 100k
Cbh vbh 0 2p
Xdac1 vdda 0 h1 h1 g1p g1n voff dac1
Xdac2 vdda 0 h2 h2 g2p g2n voff dac2
Vh1 h1 0 {0.3*vdd}
Vh2 h2 0 {0.36*vdd}
Voff voff 0 0
Cw_d d 0 20f
Cw_db db 0 20f
Xdout vdda 0 d dout dout_buf
Cdout dout 0 50f

.include benches/loop_solver.inc

* latches from a defined state (D = 0)
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd} v(xcomp.l)=0 v(xcomp.lb)={vdd} v(d)=0 v(db)={vdd}

.csparam vddc={vdd}
.control
set num_threads=1
save d
tran 20p 20u 0 0.5n
* every rising and falling edge of D, which follows the sine's sign
let half = vddc/2
meas tran edges_first when v(d)=$&half cross=1
meas tran edges_last when v(d)=$&half cross=last
let d_edges = 0
let dv = v(d)
let k = 1
while k < length(dv)
  if (dv[k] - half)*(dv[k-1] - half) < 0
    let d_edges = d_edges + 1
  end
  let k = k + 1
end
echo "d_edges = $&d_edges"
.endc
.end
