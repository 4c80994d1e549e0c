* cmfb2_stb: common-mode loop gain of the second integrator (Tian's probe at the CMFB2 gate line), code 8, in its loop setting
.include circuits/saffron_dsm.spice
.param vinj=1 iinj=0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* bias and trim code 8
Xbias vdda 0 ibias ibn vcm1 vcm2 bias
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg
Xtrim vdda vddd 0 t0 t1 t2 t3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 ibn chg trim_ls
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3src 0 {vddd}
Rt3 t3src t3 1k

* reference and first integrator as in the top (its outputs are int2's inputs, C1 floating, DC by 1 MH)
Vref vrefsrc 0 0.8
Rref vrefsrc vref 1k
Xvtoi vdda 0 vref rept repb ibn vbd1 vbd2 vbc vcmi vbh chg vbdf vtoi
Vsp srcp vcmi 0
Vsn srcn vcmi 0
Rsp srcp inp 1k
Rsn srcn inn 1k
Csp inp 0 1p
Csn inn 0 1p
Xint1 vdda 0 inp inn v1p v1n rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ v1p v1n int1_core
XC1 v1p v1n c1_float
L1 v1p v1n 1Meg

* DACs static with D high (each whole tail on one side), driven through 50 Ohm
Xdrv vdda 0 d db vbh g1p g1n g2p g2n dac_drive
Xdac1 vdda 0 v1p v1n g1p g1n vbdf dac1
Xdac2 vdda 0 outp outn g2p g2n vbdf dac2
Vd dsrc 0 {vdd}
Rd dsrc d 50
Vdb dbsrc 0 0
Rdb dbsrc db 50

* second integrator with the probe enabled (vinj: voltage injection, iinj: current injection)
Xint2 vdda 0 v1p v1n outp outn v1p v1n vcm2 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 int2_core
+ stbv={vinj} stbi={iinj}

* C2 with Rz as in the top
XC2 outp outn 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 c2_rz

* comparator as the load, clock held low (reset)
Xcomp vdda 0 outp outn clkl dq dqb comparator
Vclkl clkl 0 0

* differential DC held by an inductor
L2 outp outn 1Meg

* starting guess of the V-to-I and the bias diode (VCMI is the V-to-I's IQ node here)
.include benches/vtoi_guess.inc
.nodeset v(vcmi)=0.800

.control
set num_threads=1
op
let vcm_out = (v(outp) + v(outn))/2
let vcm_ref = v(vcm2)
set vcmo = $&vcm_out
set vcmr = $&vcm_ref
* run 1: voltage injection; run 2: current injection
ac dec 40 10k 10G
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10k 10G
let vret = ac1.v(xint2.y)
let vinj = ac1.v(xint2.yl)
let iprobe = i(v.xint2.vstb)
wrdata stb.dat vret vinj iprobe
let vcm_out_v = $vcmo
let vcm_err_mv = 1000*($vcmo - $vcmr)
echo "vcm_out_v = $&vcm_out_v"
echo "vcm_err_mv = $&vcm_err_mv"
.endc
.end
