* comp_offset: comparator input offset, slow differential ramp at VCM2 = 0.36 vdd, clkbuf driving the clock
.param ts=15.625n td=2n

* supplies
Vdda vdda 0 {vdd}

* clock from the bench through 50 Ohm, 200 ps edges, into the clock buffer
Vclk clksrc 0 pulse(0 {vdd} {td-100p} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clkin 50
Xclk vdda 0 clkin clk clkb clkbuf

* differential ramp -16 mV to +16 mV over 64 cycles (0.5 mV a cycle), through 1 kOhm and 1 pF per pin
Vcm cm 0 {0.36*vdd}
Vsp srcp cm pwl(0 -8m {td+1.5*ts} -8m {td+65.5*ts} 8m)
Vsn cm srcn pwl(0 -8m {td+1.5*ts} -8m {td+65.5*ts} 8m)
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p

* comparator, loaded by both DACs' switch gates (tails off, outputs held at their common modes),
* dout_buf and the top level's wire estimates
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

.options method=gear

* latches from a defined state (D = 0)
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd} v(xcomp.l)=0 v(xcomp.lb)={vdd} v(d)=0 v(db)={vdd}

.control
set num_threads=1
save vdda clk d inp inn
tran 50p 1.04u 0 100p
let vh = 0.5*v(vdda)
let vhalf = vh[0]
let tsv = 15.625e-9
let tdv = 2e-9
let tup = -1
let tfirst = tdv + 2*tsv
meas tran tup when v(d)=$&vhalf rise=1 from=$&tfirst
if tup > tfirst
  * the decision was taken at the last CLK rise before the falling edge that released D
  let kd = floor((tup - tdv - tsv/2)/tsv)
  let t0 = tdv + kd*tsv - 1e-9
  let trise = -1
  meas tran trise when v(clk)=$&vhalf rise=1 from=$&t0
  let vind = v(inp) - v(inn)
  meas tran vin_at find vind at=$&trise
  let vos_mv = 1000*vin_at
  echo "vos_mv = $&vos_mv"
else
  echo "comp_offset: D never went high"
end
.endc
.end
