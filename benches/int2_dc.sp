* int2_dc: Gm2, Gm_r and their signs at tt with the outputs held, code 8
.param vd=0 v2d=0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias and trim code 8
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 trim_ls
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3src 0 {vddd}
Rt3 t3src t3 1k

* differential input about VCM1 through 1 kOhm per pin
Vsp srcp vcm1 {vd/2}
Vsn srcn vcm1 {-vd/2}
Rsp srcp inp 1k
Rsn srcn inn 1k

* outputs held at 0.36 vdd (v2 = v2d applied here); resonator outputs held at 0.3 vdd
Vh2 hold2 0 {0.36*vdd}
Vhp hold2 outp {-v2d/2}
Vhn hold2 outn {v2d/2}
Vh1 hold1 0 {0.3*vdd}
Vrp hold1 resp 0
Vrn hold1 resn 0

Xint2 vdda 0 inp inn outp outn resp resn vcm2 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 int2_core

.control
set num_threads=1
* zero input: bias point, pair current and the R2 actually in circuit (ladder plus tap switch)
op
let ipp = @n.xint2.xin_p.nsg13_hv_pmos[ids]
let ipn = @n.xint2.xin_n.nsg13_hv_pmos[ids]
let i2_ua = 1e6*(ipp + ipn)/2
let r2_act = (v(xint2.t) - v(xint2.sp))/ipp
set i2s = $&i2_ua
set r2s = $&r2_act
* Gm2: central difference over vd = +-10 mV, outputs held
alterparam vd=10m
reset
op
let dp_p = i(vhn) - i(vhp)
set dpp = $&dp_p
alterparam vd=-10m
reset
op
let dp_n = i(vhn) - i(vhp)
let gm2 = ($dpp - dp_n)/0.02
let i2_ua = $i2s
let r2_act = $r2s
let gm2_us = 1e6*abs(gm2)
let gm2_sign = gm2/abs(gm2)
let gm2_r2 = abs(gm2)*r2_act
set gm2s = $&gm2_us
set gm2r2s = $&gm2_r2
set gm2sg = $&gm2_sign
set r2k = $&r2_act
* Gm_r: v2 = +-10 mV on the held outputs, RESP/RESN held at 0.3 vdd
alterparam vd=0
alterparam v2d=10m
reset
op
let dr_p = i(vrn) - i(vrp)
set drp = $&dr_p
alterparam v2d=-10m
reset
op
let dr_n = i(vrn) - i(vrp)
let gmr = -($drp - dr_n)/0.02
let gmr_us = 1e6*abs(gmr)
let gmr_sign = gmr/abs(gmr)
let r2_kohm = $r2k/1000
let gm2_us = $gm2s
let gm2_r2 = $gm2r2s
let gm2_sign = $gm2sg
let i2_ua = $i2s
echo "gm2_us = $&gm2_us"
echo "gm2_r2 = $&gm2_r2"
echo "gm2_sign = $&gm2_sign"
echo "gmr_us = $&gmr_us"
echo "gmr_sign = $&gmr_sign"
echo "i2_ua = $&i2_ua"
echo "r2_kohm = $&r2_kohm"
.endc
.end
