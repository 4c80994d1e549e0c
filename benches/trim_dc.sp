* trim_dc: trim_ls decodes every code T3..T0 = 0..15 to one-hot SEL/SELB at VDDA levels, and code 8 without VDDD
* supplies
VDDA vdda 0 {vdd}
* trim inputs at VDDD levels through 1 kOhm, a binary count: code k during [k tc, (k+1) tc]
* tc is 2 us (the run is 18 tc), three times the slowest deselect edge into 3.3 pF of tap-switch gates
* without VDDD the pins are first all at 0 V, then T0 is driven high (code 17 of the count): a tester may drive
* the pins while the core supply is off
.param tc=2u
* VDDD falls away after the count, while every pin is at 0 V (code 16 of the count)
VDDD vddd 0 pwl(0 {vddd} {16*tc} {vddd} {16*tc+0.1u} 0)
VT0 t0s 0 pulse(0 {vddd} {tc} 1n 1n {tc-1n} {2*tc})
VT1 t1s 0 pulse(0 {vddd} {2*tc} 1n 1n {2*tc-1n} {4*tc})
VT2 t2s 0 pulse(0 {vddd} {4*tc} 1n 1n {4*tc-1n} {8*tc})
VT3 t3s 0 pulse(0 {vddd} {8*tc} 1n 1n {8*tc-1n} {16*tc})
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
* device under test
XDUT vdda vddd 0 t0 t1 t2 t3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 ibn chg trim_ls
* bias block for the code-change delay currents
IB vdda ibias 10u
RB vdda ibias 10meg
XBIAS vdda 0 ibias ibn vcm1 vcm2 bias
* loads: the tap-switch gates of both integrators, with their other pins held
Vhold hold 0 1
Vrep rept 0 0.8
Xint1 vdda 0 hold hold hold hold rept 0 hold hold 0
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ hold hold int1_core
Xint2 vdda 0 hold hold hold hold hold hold hold 0
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 int2_core

.csparam vddc={vdd}
.csparam tcc={tc}
.control
set num_threads=1
save v(sel0) v(selb0) v(sel1) v(selb1) v(sel2) v(selb2) v(sel3) v(selb3) v(sel4) v(selb4) v(sel5) v(selb5) v(sel6) v(selb6) v(sel7) v(selb7) v(sel8) v(selb8) v(sel9) v(selb9) v(sel10) v(selb10) v(sel11) v(selb11) v(sel12) v(selb12) v(sel13) v(selb13) v(sel14) v(selb14) v(sel15) v(selb15)
tran 10n 36u
linearize
let errors = 0
let hmin = 100
let lmax = -100
let hi = 0.9*vddc
let lo = 0.1*vddc
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let idx = floor(($k + 0.9)*tcc/10e-9)
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vs = v(sel$n)
    let vb = v(selb$n)
    let s = vs[idx]
    let b = vb[idx]
    if $n = $k
      if s < hi
        let errors = errors + 1
      end
      if b > lo
        let errors = errors + 1
      end
      if s < hmin
        let hmin = s
      end
      if b > lmax
        let lmax = b
      end
    else
      if s > lo
        let errors = errors + 1
      end
      if b < hi
        let errors = errors + 1
      end
      if b < hmin
        let hmin = b
      end
      if s > lmax
        let lmax = s
      end
    end
  end
end
* without VDDD: code 8 alone, with the pins at 0 V and with T0 high
let absent_errors = 0
foreach when 16.9 17.9
let idx = floor($when*tcc/10e-9)
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vs = v(sel$n)
  let vb = v(selb$n)
  let s = vs[idx]
  let b = vb[idx]
  if $n = 8
    if s < hi or b > lo
      let absent_errors = absent_errors + 1
    end
  else
    if s > lo or b < hi
      let absent_errors = absent_errors + 1
    end
  end
end
end
* edges: a line's SELB falls below 10 % after its code is applied and rises above 90 % after the next
let last = length(time) - 1
let on_max = 0
let off_max = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vb = v(selb$n)
  let i0 = floor($n*tcc/10e-9)
  let i = i0
  while vb[i] > lo & i < last
    let i = i + 1
  end
  if (i - i0)*10e-9 > on_max
    let on_max = (i - i0)*10e-9
  end
end
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vb = v(selb$n)
  let i0 = floor(($n + 1)*tcc/10e-9)
  let i = i0
  while vb[i] < hi & i < last
    let i = i + 1
  end
  if (i - i0)*10e-9 > off_max
    let off_max = (i - i0)*10e-9
  end
end
let sel_on_us = 1e6*on_max
let sel_off_us = 1e6*off_max
echo "sel_errors = $&errors"
echo "vddd_absent_errors = $&absent_errors"
echo "sel_high_min_v = $&hmin"
echo "sel_low_max_v = $&lmax"
echo "sel_on_us = $&sel_on_us"
echo "sel_off_us = $&sel_off_us"
.endc
.end
