* int2_core: second integrator Gm2 (boosted degenerated PMOS pair, trimmed R2), NMOS loads, CMFB2, resonator Gm_r
.subckt int2_core VDDA VSSA INP INN OUTP OUTN RESP RESN VCM2 IBN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ params: stbv=0 stbi=0

* PMOS bias line
xbias_unit PB IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; one IBN unit, 5 uA
xbias_diode PB PB VDDA VDDA sg13_hv_pmos w=10u l=2u  ; PMOS unit, 5 uA

* degenerated NMOS bias line for the fixed loads
xnb_src NB PB VDDA VDDA sg13_hv_pmos w=10u l=2u  ; one PMOS unit, 5 uA
xnb_diode NB NB NBS VSSA sg13_hv_nmos w=4u l=2u
xnb_res NBS VSSA VSSA rppd w=0.5u l=154u  ; 80 kOhm, 0.4 V as in each load unit

* Gm2 tail
xtail T PB VDDA VDDA sg13_hv_pmos w=240u l=2u  ; 24 PMOS units, 2 x 60 uA

* Gm2 pair, INP side: the sense device holds SP at INP + Vsg, the main device carries the signal
* A sense-current rise is mirrored 3:1 onto GP and pulls the main gate down, so SP is held by loop gain
* rather than by the main device's own gm, and Gm2 R2 no longer follows gm R2 over the corners.
xsen_p KP INP SP SP sg13_hv_pmos w=100u l=0.5u  ; own well with xin_p, 30 uA; short L keeps the KP pole above 300 MHz
xin_p OUTN GP SP SP sg13_hv_pmos w=100u l=0.5u  ; 30 uA, OUTN is the drain of the INP side
xk_p0 KP KP VSSA VSSA sg13_hv_nmos w=2u l=1u  ; sense diode, three 10 uA units; l=1u keeps the KP pole near 300 MHz
xk_p1 KP KP VSSA VSSA sg13_hv_nmos w=2u l=1u
xk_p2 KP KP VSSA VSSA sg13_hv_nmos w=2u l=1u
xg_p GP KP VSSA VSSA sg13_hv_nmos w=2u l=1u  ; one diode unit: 10 uA, so the sense device carries 3 x 10 uA at every corner
xgl_p GP PB VDDA VDDA sg13_hv_pmos w=20u l=2u  ; two PMOS units, 10 uA: sets the sense current to 30 uA

* Gm2 pair, INN side
xsen_n KN INN SN SN sg13_hv_pmos w=100u l=0.5u
xin_n OUTP GN SN SN sg13_hv_pmos w=100u l=0.5u
xk_n0 KN KN VSSA VSSA sg13_hv_nmos w=2u l=1u
xk_n1 KN KN VSSA VSSA sg13_hv_nmos w=2u l=1u
xk_n2 KN KN VSSA VSSA sg13_hv_nmos w=2u l=1u
xg_n GN KN VSSA VSSA sg13_hv_nmos w=2u l=1u
xgl_n GN PB VDDA VDDA sg13_hv_pmos w=20u l=2u

* R2 ladder, INP side
xr2p_0 SP LP0 VSSA rppd w=2u l=56.613u  ; 7307 Ohm, tap 0 at 7.30 kOhm
xr2p_1 LP0 LP1 VSSA rppd w=2u l=2.003u  ; 292 Ohm, tap 1 at 7.60 kOhm
xr2p_2 LP1 LP2 VSSA rppd w=2u l=2.094u  ; 304 Ohm, tap 2 at 7.91 kOhm
xr2p_3 LP2 LP3 VSSA rppd w=2u l=2.189u  ; 316 Ohm, tap 3 at 8.22 kOhm
xr2p_4 LP3 LP4 VSSA rppd w=2u l=2.287u  ; 329 Ohm, tap 4 at 8.55 kOhm
xr2p_5 LP4 LP5 VSSA rppd w=2u l=2.389u  ; 342 Ohm, tap 5 at 8.89 kOhm
xr2p_6 LP5 LP6 VSSA rppd w=2u l=2.496u  ; 356 Ohm, tap 6 at 9.24 kOhm
xr2p_7 LP6 LP7 VSSA rppd w=2u l=2.607u  ; 370 Ohm, tap 7 at 9.62 kOhm
xr2p_8 LP7 LP8 VSSA rppd w=2u l=2.722u  ; 384 Ohm, tap 8 at 10.00 kOhm
xr2p_9 LP8 LP9 VSSA rppd w=2u l=2.842u  ; 400 Ohm, tap 9 at 10.40 kOhm
xr2p_10 LP9 LP10 VSSA rppd w=2u l=2.966u  ; 416 Ohm, tap 10 at 10.81 kOhm
xr2p_11 LP10 LP11 VSSA rppd w=2u l=3.096u  ; 432 Ohm, tap 11 at 11.25 kOhm
xr2p_12 LP11 LP12 VSSA rppd w=2u l=3.230u  ; 450 Ohm, tap 12 at 11.70 kOhm
xr2p_13 LP12 LP13 VSSA rppd w=2u l=3.371u  ; 468 Ohm, tap 13 at 12.16 kOhm
xr2p_14 LP13 LP14 VSSA rppd w=2u l=3.516u  ; 486 Ohm, tap 14 at 12.65 kOhm
xr2p_15 LP14 LP15 VSSA rppd w=2u l=3.668u  ; 506 Ohm, tap 15 at 13.16 kOhm

* R2 tap switches, INP side
xswp_0 LP0 SELB0 T T sg13_hv_pmos w=300u l=0.5u  ; Ron near 35 Ohm at ss_hot, 0.5 % of R(0); carries the 60 uA of its side
xswp_1 LP1 SELB1 T T sg13_hv_pmos w=300u l=0.5u
xswp_2 LP2 SELB2 T T sg13_hv_pmos w=300u l=0.5u
xswp_3 LP3 SELB3 T T sg13_hv_pmos w=300u l=0.5u
xswp_4 LP4 SELB4 T T sg13_hv_pmos w=300u l=0.5u
xswp_5 LP5 SELB5 T T sg13_hv_pmos w=300u l=0.5u
xswp_6 LP6 SELB6 T T sg13_hv_pmos w=300u l=0.5u
xswp_7 LP7 SELB7 T T sg13_hv_pmos w=300u l=0.5u
xswp_8 LP8 SELB8 T T sg13_hv_pmos w=300u l=0.5u
xswp_9 LP9 SELB9 T T sg13_hv_pmos w=300u l=0.5u
xswp_10 LP10 SELB10 T T sg13_hv_pmos w=300u l=0.5u
xswp_11 LP11 SELB11 T T sg13_hv_pmos w=300u l=0.5u
xswp_12 LP12 SELB12 T T sg13_hv_pmos w=300u l=0.5u
xswp_13 LP13 SELB13 T T sg13_hv_pmos w=300u l=0.5u
xswp_14 LP14 SELB14 T T sg13_hv_pmos w=300u l=0.5u
xswp_15 LP15 SELB15 T T sg13_hv_pmos w=300u l=0.5u

* R2 ladder, INN side
xr2n_0 SN LN0 VSSA rppd w=2u l=56.613u  ; 7307 Ohm, tap 0 at 7.30 kOhm
xr2n_1 LN0 LN1 VSSA rppd w=2u l=2.003u  ; 292 Ohm, tap 1 at 7.60 kOhm
xr2n_2 LN1 LN2 VSSA rppd w=2u l=2.094u  ; 304 Ohm, tap 2 at 7.91 kOhm
xr2n_3 LN2 LN3 VSSA rppd w=2u l=2.189u  ; 316 Ohm, tap 3 at 8.22 kOhm
xr2n_4 LN3 LN4 VSSA rppd w=2u l=2.287u  ; 329 Ohm, tap 4 at 8.55 kOhm
xr2n_5 LN4 LN5 VSSA rppd w=2u l=2.389u  ; 342 Ohm, tap 5 at 8.89 kOhm
xr2n_6 LN5 LN6 VSSA rppd w=2u l=2.496u  ; 356 Ohm, tap 6 at 9.24 kOhm
xr2n_7 LN6 LN7 VSSA rppd w=2u l=2.607u  ; 370 Ohm, tap 7 at 9.62 kOhm
xr2n_8 LN7 LN8 VSSA rppd w=2u l=2.722u  ; 384 Ohm, tap 8 at 10.00 kOhm
xr2n_9 LN8 LN9 VSSA rppd w=2u l=2.842u  ; 400 Ohm, tap 9 at 10.40 kOhm
xr2n_10 LN9 LN10 VSSA rppd w=2u l=2.966u  ; 416 Ohm, tap 10 at 10.81 kOhm
xr2n_11 LN10 LN11 VSSA rppd w=2u l=3.096u  ; 432 Ohm, tap 11 at 11.25 kOhm
xr2n_12 LN11 LN12 VSSA rppd w=2u l=3.230u  ; 450 Ohm, tap 12 at 11.70 kOhm
xr2n_13 LN12 LN13 VSSA rppd w=2u l=3.371u  ; 468 Ohm, tap 13 at 12.16 kOhm
xr2n_14 LN13 LN14 VSSA rppd w=2u l=3.516u  ; 486 Ohm, tap 14 at 12.65 kOhm
xr2n_15 LN14 LN15 VSSA rppd w=2u l=3.668u  ; 506 Ohm, tap 15 at 13.16 kOhm

* R2 tap switches, INN side
xswn_0 LN0 SELB0 T T sg13_hv_pmos w=300u l=0.5u  ; Ron near 35 Ohm at ss_hot, 0.5 % of R(0); carries the 60 uA of its side
xswn_1 LN1 SELB1 T T sg13_hv_pmos w=300u l=0.5u
xswn_2 LN2 SELB2 T T sg13_hv_pmos w=300u l=0.5u
xswn_3 LN3 SELB3 T T sg13_hv_pmos w=300u l=0.5u
xswn_4 LN4 SELB4 T T sg13_hv_pmos w=300u l=0.5u
xswn_5 LN5 SELB5 T T sg13_hv_pmos w=300u l=0.5u
xswn_6 LN6 SELB6 T T sg13_hv_pmos w=300u l=0.5u
xswn_7 LN7 SELB7 T T sg13_hv_pmos w=300u l=0.5u
xswn_8 LN8 SELB8 T T sg13_hv_pmos w=300u l=0.5u
xswn_9 LN9 SELB9 T T sg13_hv_pmos w=300u l=0.5u
xswn_10 LN10 SELB10 T T sg13_hv_pmos w=300u l=0.5u
xswn_11 LN11 SELB11 T T sg13_hv_pmos w=300u l=0.5u
xswn_12 LN12 SELB12 T T sg13_hv_pmos w=300u l=0.5u
xswn_13 LN13 SELB13 T T sg13_hv_pmos w=300u l=0.5u
xswn_14 LN14 SELB14 T T sg13_hv_pmos w=300u l=0.5u
xswn_15 LN15 SELB15 T T sg13_hv_pmos w=300u l=0.5u

* fixed loads, degenerated for noise (10 uA per side)
xload_fixp0 OUTP NB RFP0 VSSA sg13_hv_nmos w=4u l=2u
xload_fixp1 OUTP NB RFP1 VSSA sg13_hv_nmos w=4u l=2u
xrl_fixp0 RFP0 VSSA VSSA rppd w=0.5u l=154u  ; 80 kOhm
xrl_fixp1 RFP1 VSSA VSSA rppd w=0.5u l=154u
xload_fixn0 OUTN NB RFN0 VSSA sg13_hv_nmos w=4u l=2u
xload_fixn1 OUTN NB RFN1 VSSA sg13_hv_nmos w=4u l=2u
xrl_fixn0 RFN0 VSSA VSSA rppd w=0.5u l=154u
xrl_fixn1 RFN1 VSSA VSSA rppd w=0.5u l=154u

* CMFB-steered loads (10 uA per side with DAC2's 10 uA average)
* Four units per side, 1:1 with the Y diode: with two, DAC2's spread over code and corner left 100 mV of CM error.
xload_cmp0 OUTP YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; l=2u keeps the gate line fast
xload_cmp1 OUTP YL VSSA VSSA sg13_hv_nmos w=2u l=2u
xload_cmp2 OUTP YL VSSA VSSA sg13_hv_nmos w=2u l=2u
xload_cmp3 OUTP YL VSSA VSSA sg13_hv_nmos w=2u l=2u
xload_cmn0 OUTN YL VSSA VSSA sg13_hv_nmos w=2u l=2u
xload_cmn1 OUTN YL VSSA VSSA sg13_hv_nmos w=2u l=2u
xload_cmn2 OUTN YL VSSA VSSA sg13_hv_nmos w=2u l=2u
xload_cmn3 OUTN YL VSSA VSSA sg13_hv_nmos w=2u l=2u

* CMFB2 tails
xcm_tail_a TA PB VDDA VDDA sg13_hv_pmos w=20u l=2u  ; two PMOS units, 10 uA
xcm_tail_b TB PB VDDA VDDA sg13_hv_pmos w=20u l=2u  ; two PMOS units, 10 uA

* CMFB2 sense pairs (gates only: no load on the differential output)
xcm_a1 X OUTP TA TA sg13_hv_pmos w=2u l=2u  ; long L, large Vov for a wide linear range
xcm_a2 Y VCM2 TA TA sg13_hv_pmos w=2u l=2u
xcm_b1 X OUTN TB TB sg13_hv_pmos w=2u l=2u
xcm_b2 Y VCM2 TB TB sg13_hv_pmos w=2u l=2u

* CMFB2 diodes
xcm_x0 X X VSSA VSSA sg13_hv_nmos w=2u l=2u  ; dummy side, keeps the pairs symmetric
xcm_x1 X X VSSA VSSA sg13_hv_nmos w=2u l=2u
xcm_x2 X X VSSA VSSA sg13_hv_nmos w=2u l=2u
xcm_x3 X X VSSA VSSA sg13_hv_nmos w=2u l=2u
xcm_y0 Y Y VSSA VSSA sg13_hv_nmos w=2u l=2u  ; Y diode, mirrors to the loads
xcm_y1 Y Y VSSA VSSA sg13_hv_nmos w=2u l=2u
xcm_y2 Y Y VSSA VSSA sg13_hv_nmos w=2u l=2u
xcm_y3 Y Y VSSA VSSA sg13_hv_nmos w=2u l=2u

* CMFB2 stability probe (0 V and 0 A; AC only in the cmfb2_stb bench)
vstb YL Y dc 0 ac {stbv}
istb VSSA Y dc 0 ac {stbi}

* resonator Gm_r tail
xres_tail TR PB VDDA VDDA sg13_hv_pmos w=16u l=2u  ; 1.6 PMOS units: 8 uA

* resonator Gm_r pair: gate OUTP drains into RESP
xres_p RESP OUTP RSP RSP sg13_hv_pmos w=40u l=1u  ; own well, 4 uA
xres_n RESN OUTN RSN RSN sg13_hv_pmos w=40u l=1u
xrr_p TR RSP VSSA rppd w=0.5u l=248u  ; 126 kOhm: Gm_r = 1/(Rr + 1/gm) = 7 uS
xrr_n TR RSN VSSA rppd w=0.5u l=248u

* wire estimates
cw_outp OUTP VSSA 10f
cw_outn OUTN VSSA 10f

.ends int2_core
