* core_hd3: HD3 of the drawn int1_core's Gm1 at 0.8 Vppd, 300 kHz, outputs held at VCM1, C1 and int2 attached, code 8
* the neighbours come from their schematics; signoff serves the core itself
.include circuits/bias.spice
.include circuits/vtoi.spice
.include circuits/trim_ls.spice
.include circuits/c1_float.spice
.include circuits/int2_core.spice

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
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3src 0 {vddd}
Rt3 t3src t3 1k

* 0.8 Vppd differential sine riding on VCMI, 1 kOhm and 1 pF per pin
Vsp srcp vcmi dc 0 sin(0 0.2 300k)
Vsn srcn vcmi dc 0 sin(0 -0.2 300k)
Rsp srcp inp 1k
Rsn srcn inn 1k
Cpp inp 0 1p
Cpn inn 0 1p

* outputs held at VCM1 = 0.3 vdd through 0 V sources (their current difference is the figure)
Vhold hold 0 {0.3*vdd}
Vop outp hold 0
Von outn hold 0

Xint1 vdda 0 inp inn outp outn rept repb vcmi vcm1 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15
+ outp outn int1_core

* floating C1 as in the top
XC1 outp outn c1_float

* next stage: int2's input pair on OUTP/OUTN; its resonator current returned to the hold source
* directly (outside the measured 0 V sources); v2 held at zero (10 uF), its DC by 1 MH
Xint2 vdda 0 outp outn v2p v2n hold hold vcm2 ibn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 int2_core
Lh2 v2p v2n 1e6
Ch2 v2p v2n 10u

* starting guess of the V-to-I and the bias diode, as in gm1_hd3: from the zero guess the operating point at
* ss_cold failed every method but the transient one, which took about half an hour on Magic's extraction
.include benches/vtoi_guess.inc
.nodeset v(vcmi)=0.800

.option method=gear
.control
set num_threads=1
save i(vop) i(von)
* one period to settle, then two whole periods written on a 3.333 ns grid (coherent: 2000 points, 2 cycles)
tran 3.3333333n 10u 3.3333333u 5n
linearize
let iout = i(vop) - i(von)
wrdata gm1_hd3_iout.txt iout
.endc
.end
