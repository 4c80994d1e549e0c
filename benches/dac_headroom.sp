* dac_headroom: saturation margins of the DAC1 stack and the reference leg at the -6 dBFS low peak of v1, codes 2, 8, 13
* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
.csparam vddd_cs={vddd}

* bias block from the 10 uA IBIAS current
IB vdda ibias 10u
RB vdda ibias 10meg
XBIAS vdda 0 ibias ibn vcm1 vcm2 bias

* trim code from VDDD-level sources through 1 kOhm, set per run below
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

* VREF through 1 kOhm
VREFS vrefs 0 0.8
RREF vrefs vref 1k

* reference, with Rrep in int1_core; int1_core's outputs, inputs and VCMI held at their levels
XVTOI vdda 0 vref rept repb ibn vbd1 vbd2 vbc iq vbh chg vbdf vtoi
XINT1 vdda 0 inp inn o1p o1n rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ o1p o1n int1_core
VVCMI vcmi 0 0.8
RINP vcmi inp 1k
RINN vcmi inn 1k
VO1PI o1p 0 {0.3*vdd}
VO1NI o1n 0 {0.3*vdd}
VIQ iq 0 0.8

* switch drive held with D high (tail from OUTP), D/DB from the rails through 100 Ohm
VD ds 0 {vdd}
VDB dbs 0 0
RD ds d 100
RDB dbs db 100
XDRV vdda 0 d db vbh g1p g1n g2p g2n dac_drive

* DAC1 outputs at the low peak of v1, DAC2 at the low peak of v2 (same swing about VCM2)
XDAC1 vdda 0 d1p d1n g1p g1n vbdf dac1
XDAC2 vdda 0 d2p d2n g2p g2n vbdf dac2
VD1P d1p 0 {0.3*vdd-0.185}
VD1N d1n 0 {0.3*vdd-0.185}
VD2P d2p 0 {0.36*vdd-0.185}
VD2N d2n 0 {0.36*vdd-0.185}

.control
set num_threads=1
let worst_dac1 = 10
let worst_ref = 10
let worst_dac2 = 10
let worst_tail = 10
let worst_switch = 10
let worst_gen = 10
* codes 2, 8, 13 as T3..T0
foreach code 2 8 13
  let c = $code
  let b3 = floor(c/8)
  let b2 = floor(c/4) - 2*b3
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  let v3 = b3*vddd_cs
  let v2 = b2*vddd_cs
  let v1 = b1*vddd_cs
  let v0 = b0*vddd_cs
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let m_tail = v(xdac1.x) - v(xdac1.s) - @n.xdac1.xt.nsg13_hv_nmos[vdss]
  let m_sw = v(d1p) - v(xdac1.x) - @n.xdac1.xsp.nsg13_hv_nmos[vdss]
  let m_rt = v(xvtoi.xr) - v(xvtoi.sr) - @n.xvtoi.xrt.nsg13_hv_nmos[vdss]
  let m_rc = v(vbd1) - v(xvtoi.xr) - @n.xvtoi.xrc.nsg13_hv_nmos[vdss]
  let m2_tail = v(xdac2.x) - v(xdac2.s) - @n.xdac2.xt.nsg13_hv_nmos[vdss]
  let m2_sw = v(d2p) - v(xdac2.x) - @n.xdac2.xsp.nsg13_hv_nmos[vdss]
  let m_gen = v(vdda) - v(xvtoi.vbhg) - @n.xvtoi.xgp0.nsg13_hv_pmos[vdss]
  let it1 = -i(vd1p)
  let it1_ua = 1e6*it1
  let vdeg = v(xdac1.s)
  let vx = v(xdac1.x)
  let vh = v(xdrv.vh)
  let vl = v(xdrv.vl)
  echo "code $code: it1_ua $&it1_ua vdeg $&vdeg vx $&vx vbc $&v(vbc) vh $&vh vl $&vl"
  echo "code $code: tail $&m_tail switch $&m_sw ref_tail $&m_rt ref_cascode $&m_rc dac2_tail $&m2_tail dac2_switch $&m2_sw generator $&m_gen"
  if m_tail < worst_tail
    let worst_tail = m_tail
  end
  if m_gen < worst_gen
    let worst_gen = m_gen
  end
  if m_sw < worst_switch
    let worst_switch = m_sw
  end
  let mr = m_rt
  if m_rc < mr
    let mr = m_rc
  end
  if mr < worst_ref
    let worst_ref = mr
  end
  let m2 = m2_tail
  if m2_sw < m2
    let m2 = m2_sw
  end
  if m2 < worst_dac2
    let worst_dac2 = m2
  end
end
let worst_dac1 = worst_tail
if worst_switch < worst_dac1
  let worst_dac1 = worst_switch
end
if worst_ref < worst_dac1
  let worst_dac1 = worst_ref
end
echo "dac1_tail_margin_v = $&worst_tail"
echo "dac1_switch_margin_v = $&worst_switch"
echo "ref_leg_margin_v = $&worst_ref"
echo "dac1_margin_v = $&worst_dac1"
echo "dac2_margin_v = $&worst_dac2"
echo "vbh_source_margin_v = $&worst_gen"
.endc
.end
