* comp_edge: decision-to-edge timing of the comparator at 64 MHz, |vin| from 10 uV to 100 mV, both signs
.param ts=15.625n td=2n

* supplies
Vdda vdda 0 {vdd}

* clock from the bench through 50 Ohm, 200 ps edges, into the clock buffer
Vclk clksrc 0 pulse(0 {vdd} {td-100p} 200p 200p {ts/2-200p} {ts})
Rclk clksrc clkin 50
Xclk vdda 0 clkin clk clkb clkbuf

* differential input at VCM2 = 0.36 vdd, stepped 1 ns after each falling edge, through 1 kOhm and 1 pF per pin
* D/DB crossing level printed: at least one DAC switch stays on
* samples: -1m -1m +10u -10u +100u -100u +1m -1m +10m -10m +100m -100m (one per cycle)
Vcm cm 0 {0.36*vdd}
Vsp srcp cm pwl(
+ 0.0000n -0.0005 10.8125n -0.0005 10.9125n -0.0005 26.4375n -0.0005 26.5375n 5e-06 42.0625n 5e-06
+ 42.1625n -5e-06 57.6875n -5e-06 57.7875n 5e-05 73.3125n 5e-05 73.4125n -5e-05 88.9375n -5e-05
+ 89.0375n 0.0005 104.5625n 0.0005 104.6625n -0.0005 120.1875n -0.0005 120.2875n 0.005 135.8125n 0.005
+ 135.9125n -0.005 151.4375n -0.005 151.5375n 0.05 167.0625n 0.05 167.1625n -0.05
+ )
Vsn cm srcn pwl(
+ 0.0000n -0.0005 10.8125n -0.0005 10.9125n -0.0005 26.4375n -0.0005 26.5375n 5e-06 42.0625n 5e-06
+ 42.1625n -5e-06 57.6875n -5e-06 57.7875n 5e-05 73.3125n 5e-05 73.4125n -5e-05 88.9375n -5e-05
+ 89.0375n 0.0005 104.5625n 0.0005 104.6625n -0.0005 120.1875n -0.0005 120.2875n 0.005 135.8125n 0.005
+ 135.9125n -0.005 151.4375n -0.005 151.5375n 0.05 167.0625n 0.05 167.1625n -0.05
+ )
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p

* comparator, loaded by dac_drive (which drives both DACs' switch gates, tails off, outputs held at their
* common modes), dout_buf and the top level's wire estimates; VBH from a divider at its usual level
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
save vdda clk d db xcomp.sap xcomp.san inp inn cm
tran 5p 195n 0 10p
let sad = v(xcomp.sap) - v(xcomp.san)
* kick: the inputs' common-mode excursion from VCM2 behind the 1 kOhm and 1 pF source, after the first edge
let kick = abs((v(inp) + v(inn))/2 - v(cm))
meas tran kick_max max kick from=10n to=195n
let kick_mv = kick_max*1e3
let sda = v(xcomp.san) - v(xcomp.sap)
let vh = 0.5*v(vdda)
let vhalf = vh[0]
let tsv = 15.625e-9
let tdv = 2e-9
let sum = 0
let tmin = 1
let tmax = 0
let tres = 0
let n = 0
let ok = 1
let vxmin = 10
* decisions 2..11: D toggles on every one (inputs alternate in sign)
let k = 2
while k < 12
  let t0 = tdv + k*tsv - 1e-9
  let t1 = tdv + k*tsv + 1e-9
  let t2 = tdv + k*tsv + tsv/2 - 1e-9
  let tfall = -1
  let tcross = -1
  meas tran tfall when v(clk)=$&vhalf fall=1 from=$&t1
  meas tran tcross when v(d)=v(db) cross=1 from=$&t2
  let dl = tcross - tfall
  let vx = -1
  meas tran vx find v(d) at=$&tcross
  if vx < vxmin
    let vxmin = vx
  end
  if tfall < t1
    let ok = 0
  end
  if dl < 0
    let ok = 0
  end
  let sum = sum + dl
  if dl < tmin
    let tmin = dl
  end
  if dl > tmax
    let tmax = dl
  end
  * StrongARM resolution at 10 uV: outputs apart by vdd/2
  if k < 4
    let trise = -1
    let tsa = -1
    meas tran trise when v(clk)=$&vhalf rise=1 from=$&t0
    if k = 2
      meas tran tsa when sad=$&vhalf cross=1 from=$&t0
    else
      meas tran tsa when sda=$&vhalf cross=1 from=$&t0
    end
    let tr = tsa - trise
    if tr < 0
      let ok = 0
    end
    if tr > tres
      let tres = tr
    end
  end
  let n = n + 1
  let k = k + 1
end
if ok > 0
  let edge_spread_ps = (tmax - tmin)*1e12
  let t_latch_ns = sum/n*1e9
  let tres_max_ns = tres*1e9
  echo "edge_spread_ps = $&edge_spread_ps"
  echo "t_latch_ns = $&t_latch_ns"
  echo "tres_max_ns = $&tres_max_ns"
  echo "vcross_min_v = $&vxmin"
  echo "kick_mv = $&kick_mv"
else
  echo "comp_edge: a decision or an edge was not found"
end
.endc
.end
