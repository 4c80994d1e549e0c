* int2_dc: Gm2, Gm_r, output conductance, C2 and Rz at code 8 and at the code the trim picks, outputs held together
.param ain=0 a2=0 az=0 c0=0 c1=0 c2=0 c3=1

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias and trim (code from the c0..c3 bits)
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
Vt0 t0src 0 {c0*vddd}
Vt1 t1src 0 {c1*vddd}
Vt2 t2src 0 {c2*vddd}
Vt3 t3src 0 {c3*vddd}
Rt0 t0src t0 1k
Rt1 t1src t1 1k
Rt2 t2src t2 1k
Rt3 t3src t3 1k

* reference chain for DAC2: vtoi on int1's Rrep, int1 outputs held at 0.3 vdd
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Xvtoi vdda 0 vref rept repb ibn vbd1 vbd2 vbc vcmi vbh chg vbdf vtoi
Vip ipsrc vcmi 0
Rip ipsrc i1p 1k
Rin ipsrc i1n 1k
Xint1 vdda 0 i1p i1n v1p v1n rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ v1p v1n int1_core
Vh1 hold1 0 {0.3*vdd}
Vo1p hold1 v1p 0
Vo1n hold1 v1n 0

* differential input about VCM1 through 1 kOhm per pin
Vsp srcp vcm1 dc 0 ac {ain/2}
Vsn srcn vcm1 dc 0 ac {-ain/2}
Rsp srcp inp 1k
Rsn srcn inn 1k

* outputs held together (v2's AC drive applied here), their common mode left to CMFB2; resonator outputs held at 0.3 vdd
* CMFB2 integrates its CM error, so a CM held by a source would drive its integrating node to a rail.
Rh2 hold2 0 1G
* the outputs' common mode starts from VCM2 (0.36 VDDA): without it the operating point failed through gmin
* and source stepping at ff_cold (code 8) and at ss_cold (code 3); at ss_cold it gives the hold2 that a
* transient into code 3 settles to (1.0786 V)
.nodeset v(hold2)={0.36*vdd}
Vhp hold2 outp dc 0 ac {-a2/2}
Vhn hold2 outn dc 0 ac {a2/2}
Vrp hold1 resp 0
Vrn hold1 resn 0

Xint2 vdda 0 inp inn outp outn resp resn vcm2 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 int2_core

* DAC2 on the held outputs, D high through 50 Ohm
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
Xdac2 vdda 0 outp outn g2p g2n vbdf dac2
Vd dsrc 0 {vdd}
Rd dsrc d 50
Vdb dbsrc 0 0
Rdb dbsrc db 50

* C2 with Rz, driven alone and differentially for its impedance at 1 MHz, on the same trim lines
XC2 czp czn 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 c2_rz
Iz czn czp dc 0 ac {az}
Rzp czp 0 1G
Rzn czn 0 1G

* temperature as a node voltage, to pick the trim code below
Btemp tnode 0 v=temper

* KLU in place of Sparse: the same figures at the four corners, at ss_cold in half the time (design notes,
* revision 7)
.options klu

.control
set num_threads=1

* zero input at code 8: pair currents, R2 of the ladder alone (tap 8, switch excluded), I_T2
op
let iside = @n.xint2.xin_p.nsg13_hv_pmos[ids] + @n.xint2.xsen_p.nsg13_hv_pmos[ids]
let r2_act = (v(xint2.lp8) - v(xint2.sp))/iside
let i2_ua = 1e6*@n.xint2.xin_p.nsg13_hv_pmos[ids]
let it2_ua = 1e6*(@n.xdac2.xsp.nsg13_hv_nmos[ids] + @n.xdac2.xsn.nsg13_hv_nmos[ids])
set r2s = $&r2_act
set i2s = $&i2_ua
set it2s = $&it2_ua
let corner_temp = v(tnode)
let corner_vdd = v(vdda)
set tc = $&corner_temp
set vc = $&corner_vdd

* Gm2: differential input, outputs held (small signal at 1 Hz on the zero-input operating point)
* Separate operating points at +-10 mV failed at ss_cold through a NaN on IBIAS (design notes, revision 6).
alterparam ain=1
reset
ac lin 1 1 1
let gm2 = real(i(vhn) - i(vhp))
set gm2v = $&gm2

* Gm_r and the output conductance: v2 driven on the held outputs
alterparam ain=0
alterparam a2=1
reset
ac lin 1 1 1
let gmr = -real(i(vrn) - i(vrp))
let gout = real(i(vhn) - i(vhp))
set gmrv = $&gmr
set goutv = $&gout

* C2 and Rz from the impedance of the lone instance
alterparam a2=0
alterparam az=1
reset
ac lin 1 1meg 1meg
let zc = v(czp) - v(czn)
let c2_pf = 1e12/(2*pi*1e6*abs(imag(zc)))
let rz_kohm = real(zc)/1000
set c2s = $&c2_pf
set rzs = $&rz_kohm

* code the trim picks at this corner: 13 at 3.6 V, 8 at 3.3 V, 2 hot and 3 cold at 3.0 V
let code = 8
if $vc > 3.5
  let code = 13
  alterparam c0=1
  alterparam c1=0
  alterparam c2=1
  alterparam c3=1
end
if $vc < 3.1
  if $tc > 0
    let code = 2
    alterparam c0=0
    alterparam c1=1
    alterparam c2=0
    alterparam c3=0
  else
    let code = 3
    alterparam c0=1
    alterparam c1=1
    alterparam c2=0
    alterparam c3=0
  end
end
set cd = $&code
reset
op
let itrim = @n.xint2.xin_p.nsg13_hv_pmos[ids] + @n.xint2.xsen_p.nsg13_hv_pmos[ids]
let r2_trim = (v(xint2.lp$cd) - v(xint2.sp))/itrim
let sel_ok = v(sel$cd)/v(vdda)
set r2ts = $&r2_trim
set selok = $&sel_ok
alterparam az=0
alterparam ain=1
reset
ac lin 1 1 1
let gm2_trim = real(i(vhn) - i(vhp))
set gm2t = $&gm2_trim
alterparam ain=0
alterparam a2=1
reset
ac lin 1 1 1
let gmr_trim = -real(i(vrn) - i(vrp))
set gmrt = $&gmr_trim
alterparam a2=0
alterparam az=1
reset
ac lin 1 1meg 1meg
let zt = v(czp) - v(czn)
let rzt_kohm = real(zt)/1000
set rzts = $&rzt_kohm

* figures
let gm2_us = 1e6*abs($gm2v)
let gm2_sign = $gm2v/abs($gm2v)
let gm2_r2 = abs($gm2v)*$r2s
let r2_kohm = $r2s/1000
let gmr_us = 1e6*abs($gmrv)
let gmr_sign = $gmrv/abs($gmrv)
let int2_gain_db = db(-$gm2v/$goutv)
let w2ts = abs($gm2v)*15.625e-9/(2*$c2s*1e-12)
let rz_gm2 = $rzs*1000*abs($gm2v)
let vfs2_ratio = $it2s*1e-6/(abs($gm2v)*0.8)
let it2_ua = $it2s
let i2_ua = $i2s
let c2_pf = $c2s
let rz_kohm = $rzs
let trim_code = $cd
let gm2_r2_trim = abs($gm2t)*$r2ts
let rz_gm2_trim = $rzts*1000*abs($gm2t)
let w2ts_trim = abs($gm2t)*15.625e-9/(2*$c2s*1e-12)
let gmr_us_trim = 1e6*abs($gmrt)
let gmr_r2_track = abs($gmrt)*$r2ts/(abs($gmrv)*$r2s)
let trim_sel = $selok
echo "gm2_us = $&gm2_us"
echo "gm2_r2 = $&gm2_r2"
echo "gm2_sign = $&gm2_sign"
echo "int2_gain_db = $&int2_gain_db"
echo "gmr_us = $&gmr_us"
echo "gmr_sign = $&gmr_sign"
echo "w2ts = $&w2ts"
echo "rz_gm2 = $&rz_gm2"
echo "vfs2_ratio = $&vfs2_ratio"
echo "it2_ua = $&it2_ua"
echo "i2_ua = $&i2_ua"
echo "r2_kohm = $&r2_kohm"
echo "c2_pf = $&c2_pf"
echo "rz_kohm = $&rz_kohm"
echo "trim_code = $&trim_code"
echo "trim_sel = $&trim_sel"
echo "gm2_r2_trim = $&gm2_r2_trim"
echo "rz_gm2_trim = $&rz_gm2_trim"
echo "w2ts_trim = $&w2ts_trim"
echo "gmr_us_trim = $&gmr_us_trim"
echo "gmr_r2_track = $&gmr_r2_track"
.endc
.end
