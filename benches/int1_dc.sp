* int1_dc: Gm1 R1, sign, quiescent current and VCMI of int1_core at code 8, headroom at codes 2, 8 and 13, outputs held at VCM1
.param vd=0 b0=0 b1=0 b2=0 b3=1

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias, reference and trim code 8
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Xvtoi vdda 0 vref rept repb ibn vbd1 vbd2 vbc vcmi vbh chg vbdf vtoi
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
Vt0 t0 0 {b0*vddd}
Vt1 t1 0 {b1*vddd}
Vt2 t2 0 {b2*vddd}
Vt3 t3src 0 {b3*vddd}
Rt3 t3src t3 1k

* differential input riding on VCMI, 1 kOhm per pin
Vsp srcp vcmi {vd/2}
Vsn srcn vcmi {-vd/2}
Rsp srcp inp 1k
Rsn srcn inn 1k
Cpp inp 0 1p
Cpn inn 0 1p

* outputs held at VCM1 = 0.3 vdd through 0 V sources
Vhold hold 0 {0.3*vdd}
Vop outp hold 0
Von outn hold 0

Xint1 vdda 0 inp inn outp outn rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ outp outn int1_core

.control
set num_threads=1
* zero input: quad current, R1 in circuit (ladder plus switch), VCMI
op
let iq_ua = 1e6*@n.xint1.xp1.nsg13_hv_pmos[ids]
let r1_kohm = 1e-3*(v(vdda) - v(xint1.c))/@n.xint1.xp3.nsg13_hv_pmos[ids]
let vcmi_v = v(vcmi)
echo "iq_ua = $&iq_ua"
echo "r1_kohm = $&r1_kohm"
echo "vcmi_v = $&vcmi_v"
set r1s = $&r1_kohm
* Gm1: central difference over vd = +-10 mV at the pins; current delivered into the held outputs
alterparam vd=10m
reset
op
let dip = i(vop) - i(von)
let dvp = v(inp) - v(inn)
set dips = $&dip
set dvps = $&dvp
alterparam vd=-10m
reset
op
let gm1 = ($dips - (i(vop) - i(von)))/($dvps - (v(inp) - v(inn)))
let gm1_r1 = gm1*1e3*$r1s
let gm1_sign = gm1/abs(gm1)
echo "gm1_r1 = $&gm1_r1"
echo "gm1_sign = $&gm1_sign"
* headroom at the -6 dBFS peaks (vd = -+0.4 V), P1/P2 drains taken 0.18 V above VCM1 (swing), at the codes
* the trim picks at ss_hot, tt and ff_cold; code 2 has the most quad current and the lowest VCMI
set p1w = 10
set p3w = 10
set vcmiw = 10
foreach code 2 8 13
  let bits = $code
  let bit0 = bits - 2*floor(bits/2)
  let bit1 = floor(bits/2) - 2*floor(bits/4)
  let bit2 = floor(bits/4) - 2*floor(bits/8)
  let bit3 = floor(bits/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam vd = 0
  reset
  op
  let w = min($vcmiw, v(vcmi))
  set vcmiw = $&w
  alterparam vd = -0.4
  reset
  op
  let m1 = v(xint1.a) - v(outp) - 0.18 - @n.xint1.xp1.nsg13_hv_pmos[vdss]
  let m3 = v(xint1.c) - v(xint1.b) - @n.xint1.xp3.nsg13_hv_pmos[vdss]
  let m4 = v(xint1.d) - v(xint1.a) - @n.xint1.xp4.nsg13_hv_pmos[vdss]
  let w = min($p1w, m1)
  set p1w = $&w
  let w = min($p3w, min(m3, m4))
  set p3w = $&w
  alterparam vd = 0.4
  reset
  op
  let m2 = v(xint1.b) - v(outn) - 0.18 - @n.xint1.xp2.nsg13_hv_pmos[vdss]
  let m3 = v(xint1.c) - v(xint1.b) - @n.xint1.xp3.nsg13_hv_pmos[vdss]
  let m4 = v(xint1.d) - v(xint1.a) - @n.xint1.xp4.nsg13_hv_pmos[vdss]
  let w = min($p1w, m2)
  set p1w = $&w
  let w = min($p3w, min(m3, m4))
  set p3w = $&w
end
let p1_sat_margin_v = $p1w
let p3_sat_margin_v = $p3w
let vcmi_min_v = $vcmiw
echo "p1_sat_margin_v = $&p1_sat_margin_v"
echo "p3_sat_margin_v = $&p3_sat_margin_v"
echo "vcmi_min_v = $&vcmi_min_v"
.endc
.end
