* vtoi_dc: V-to-I reference currents, V_FS ratio and DAC1 headroom at code 8 with the real replica ladder.
* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* bias block from the 10 uA IBIAS current
IB vdda ibias 10u
RB vdda ibias 10meg
XBIAS vdda 0 ibias ibn vcm1 vcm2 bias
* trim code 8 from VDDD-level sources through 1 kOhm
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
* device under test; REPT current read by a 0 V ammeter
XVTOI vdda 0 vref rept repb ibn vbd1 vbd2 vbc iq vbh chg vbdf vtoi
VIREF rept reptl 0
* int1_core carries the replica ladder Rrep; its outputs, inputs and VCMI are held at their levels
XINT1 vdda 0 inp inn o1p o1n reptl repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ o1p o1n int1_core
VVCMI vcmi 0 0.8
RINP vcmi inp 1k
RINN vcmi inn 1k
VO1PI o1p 0 {0.3*vdd}
VO1NI o1n 0 {0.3*vdd}
* IQ sink held at 0.8 V
VIQ iq 0 0.8
* switch drive and both DACs, switches static (D high: tail from OUTP), outputs held at 0.3 vdd
VD ds 0 {vdd}
VDB dbs 0 0
RD ds d 100
RDB dbs db 100
XDRV vdda 0 d db vbh g1p g1n g2p g2n dac_drive
XDAC1 vdda 0 d1p d1n g1p g1n vbdf dac1
XDAC2 vdda 0 d2p d2n g2p g2n vbdf dac2
VD1P d1p 0 {0.3*vdd}
VD1N d1n 0 {0.3*vdd}
VD2P d2p 0 {0.3*vdd}
VD2N d2n 0 {0.3*vdd}
* starting guess of the V-to-I and the bias diode (the include says why): from the zero guess the operating
* point failed at tt with every method, the transient one included, once trim_ls had its tree decoder
.include benches/vtoi_guess.inc
.nodeset v(iq)=0.800

.control
set num_threads=1
op
let iref = i(viref)
let rrep = (v(rept) - v(repb))/iref
let it1 = -i(vd1p)
let it2 = -i(vd2p)
let iq = -i(viq)
let iref_ua = 1e6*iref
let it1_ua = 1e6*it1
let it2_ua = 1e6*it2
let iq_ua = 1e6*iq
let rrep_kohm = rrep/1000
let vrept_v = v(rept)
let vfs_ratio = it1*rrep/(4*0.8)
let it2_ratio = it2/iref
let iq_ratio = iq/iref
let vbd_v = v(vbd1)
let vbc_v = v(vbc)
echo "iref_ua = $&iref_ua"
echo "it1_ua = $&it1_ua"
echo "it2_ua = $&it2_ua"
echo "iq_ua = $&iq_ua"
echo "rrep_kohm = $&rrep_kohm"
echo "vrept_v = $&vrept_v"
echo "vfs_ratio = $&vfs_ratio"
echo "it2_ratio = $&it2_ratio"
echo "iq_ratio = $&iq_ratio"
echo "vbd_v = $&vbd_v"
echo "vbc_v = $&vbc_v"
* DAC gate filter at its operating point: bypass open, VBDF held by the pseudo-resistor alone
let vbdf_err_mv = 1000*(v(vbd1) - v(vbdf))
let it1_ref_ratio = it1/(4*iref)
let rpseudo_gohm = 1e-9/@n.xvtoi.xpr.nsg13_hv_pmos[gds]
let cfilt_pf = 1e12*(@n.xvtoi.xcf.nsg13_hv_nmos[cgg] + @n.xdac1.xt.nsg13_hv_nmos[cgg] + @n.xdac2.xt.nsg13_hv_nmos[cgg])
let filter_pole_hz = 1/(2*3.14159265*rpseudo_gohm*1e9*cfilt_pf*1e-12)
let good_v = v(xvtoi.good)
let bypb_v = v(xvtoi.bypb)
let chg_v = v(chg)
echo "vbdf_err_mv = $&vbdf_err_mv"
echo "it1_ref_ratio = $&it1_ref_ratio"
echo "rpseudo_gohm = $&rpseudo_gohm"
echo "cfilt_pf = $&cfilt_pf"
echo "filter_pole_hz = $&filter_pole_hz"
echo "good_v = $&good_v"
echo "bypb_v = $&bypb_v"
echo "chg_v = $&chg_v"
* switch-level filter: VBHG into VBH, bypass open
let vbh_err_mv = 1000*(v(xvtoi.vbhg) - v(vbh))
let rpseudo_vbh_gohm = 1e-9/@n.xvtoi.xprh.nsg13_hv_pmos[gds]
let cvbh_pf = 1e12*(@n.xvtoi.xcfh.nsg13_hv_nmos[cgg] + @n.xdrv.xf.nsg13_hv_nmos[cgg])
let vbh_pole_hz = 1/(2*3.14159265*rpseudo_vbh_gohm*1e9*cvbh_pf*1e-12)
echo "vbh_err_mv = $&vbh_err_mv"
echo "rpseudo_vbh_gohm = $&rpseudo_vbh_gohm"
echo "cvbh_pf = $&cvbh_pf"
echo "vbh_pole_hz = $&vbh_pole_hz"
* DAC1 headroom: OUTP from 1.0 V down to 0.7 V
alter vd1p dc = 1.0
op
let i10 = -i(vd1p)
alter vd1p dc = 0.7
op
let i07 = -i(vd1p)
let dac1_drop_pct = 100*(op2.i10 - i07)/op2.i10
echo "dac1_drop_pct = $&dac1_drop_pct"
.endc
.end
