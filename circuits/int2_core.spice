* int2_core: second integrator Gm2 (degenerated PMOS pair, trimmed R2), NMOS loads, CMFB2, resonator Gm_r
.subckt int2_core VDDA VSSA INP INN OUTP OUTN RESP RESN VCM2 IBN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ params: stbv=0 stbi=0

* PMOS bias diode
xbias_unit PB IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; one IBN unit, 5 uA
xbias_diode PB PB VDDA VDDA sg13_hv_pmos w=10u l=2u  ; PMOS mirror unit, 5 uA, Vov kept low for the tail's headroom

* Gm2 pair tail
xtail T PB VDDA VDDA sg13_hv_pmos w=120u l=2u  ; 12 PMOS units: 2 x I2 = 60 uA

* Gm2 input pair
xin_p OUTN INP SP SP sg13_hv_pmos w=300u l=0.5u  ; own well; gm about 560 uS at 30 uA, gm R2 >= 10
xin_n OUTP INN SN SN sg13_hv_pmos w=300u l=0.5u  ; own well; OUTP = drain of the INN-gated device

* R2 ladder, INP side
xr2p_0 SP LP0 VSSA rppd w=1u l=56.613u  ; 14614 Ohm: tap 0 at R(k) = 14.61 kOhm
xr2p_1 LP0 LP1 VSSA rppd w=1u l=2.003u  ; 585 Ohm: tap 1 at R(k) = 15.20 kOhm
xr2p_2 LP1 LP2 VSSA rppd w=1u l=2.094u  ; 608 Ohm: tap 2 at R(k) = 15.81 kOhm
xr2p_3 LP2 LP3 VSSA rppd w=1u l=2.189u  ; 632 Ohm: tap 3 at R(k) = 16.44 kOhm
xr2p_4 LP3 LP4 VSSA rppd w=1u l=2.287u  ; 658 Ohm: tap 4 at R(k) = 17.10 kOhm
xr2p_5 LP4 LP5 VSSA rppd w=1u l=2.389u  ; 684 Ohm: tap 5 at R(k) = 17.78 kOhm
xr2p_6 LP5 LP6 VSSA rppd w=1u l=2.496u  ; 711 Ohm: tap 6 at R(k) = 18.49 kOhm
xr2p_7 LP6 LP7 VSSA rppd w=1u l=2.607u  ; 740 Ohm: tap 7 at R(k) = 19.23 kOhm
xr2p_8 LP7 LP8 VSSA rppd w=1u l=2.722u  ; 769 Ohm: tap 8 at R(k) = 20.00 kOhm
xr2p_9 LP8 LP9 VSSA rppd w=1u l=2.842u  ; 800 Ohm: tap 9 at R(k) = 20.80 kOhm
xr2p_10 LP9 LP10 VSSA rppd w=1u l=2.966u  ; 832 Ohm: tap 10 at R(k) = 21.63 kOhm
xr2p_11 LP10 LP11 VSSA rppd w=1u l=3.096u  ; 865 Ohm: tap 11 at R(k) = 22.50 kOhm
xr2p_12 LP11 LP12 VSSA rppd w=1u l=3.230u  ; 900 Ohm: tap 12 at R(k) = 23.40 kOhm
xr2p_13 LP12 LP13 VSSA rppd w=1u l=3.371u  ; 936 Ohm: tap 13 at R(k) = 24.33 kOhm
xr2p_14 LP13 LP14 VSSA rppd w=1u l=3.516u  ; 973 Ohm: tap 14 at R(k) = 25.31 kOhm
xr2p_15 LP14 LP15 VSSA rppd w=1u l=3.668u  ; 1012 Ohm: tap 15 at R(k) = 26.32 kOhm

* R2 tap switches, INP side
xswp_0 LP0 SELB0 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_1 LP1 SELB1 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_2 LP2 SELB2 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_3 LP3 SELB3 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_4 LP4 SELB4 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_5 LP5 SELB5 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_6 LP6 SELB6 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_7 LP7 SELB7 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_8 LP8 SELB8 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_9 LP9 SELB9 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_10 LP10 SELB10 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_11 LP11 SELB11 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_12 LP12 SELB12 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_13 LP13 SELB13 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_14 LP14 SELB14 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswp_15 LP15 SELB15 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)

* R2 ladder, INN side
xr2n_0 SN LN0 VSSA rppd w=1u l=56.613u  ; 14614 Ohm: tap 0 at R(k) = 14.61 kOhm
xr2n_1 LN0 LN1 VSSA rppd w=1u l=2.003u  ; 585 Ohm: tap 1 at R(k) = 15.20 kOhm
xr2n_2 LN1 LN2 VSSA rppd w=1u l=2.094u  ; 608 Ohm: tap 2 at R(k) = 15.81 kOhm
xr2n_3 LN2 LN3 VSSA rppd w=1u l=2.189u  ; 632 Ohm: tap 3 at R(k) = 16.44 kOhm
xr2n_4 LN3 LN4 VSSA rppd w=1u l=2.287u  ; 658 Ohm: tap 4 at R(k) = 17.10 kOhm
xr2n_5 LN4 LN5 VSSA rppd w=1u l=2.389u  ; 684 Ohm: tap 5 at R(k) = 17.78 kOhm
xr2n_6 LN5 LN6 VSSA rppd w=1u l=2.496u  ; 711 Ohm: tap 6 at R(k) = 18.49 kOhm
xr2n_7 LN6 LN7 VSSA rppd w=1u l=2.607u  ; 740 Ohm: tap 7 at R(k) = 19.23 kOhm
xr2n_8 LN7 LN8 VSSA rppd w=1u l=2.722u  ; 769 Ohm: tap 8 at R(k) = 20.00 kOhm
xr2n_9 LN8 LN9 VSSA rppd w=1u l=2.842u  ; 800 Ohm: tap 9 at R(k) = 20.80 kOhm
xr2n_10 LN9 LN10 VSSA rppd w=1u l=2.966u  ; 832 Ohm: tap 10 at R(k) = 21.63 kOhm
xr2n_11 LN10 LN11 VSSA rppd w=1u l=3.096u  ; 865 Ohm: tap 11 at R(k) = 22.50 kOhm
xr2n_12 LN11 LN12 VSSA rppd w=1u l=3.230u  ; 900 Ohm: tap 12 at R(k) = 23.40 kOhm
xr2n_13 LN12 LN13 VSSA rppd w=1u l=3.371u  ; 936 Ohm: tap 13 at R(k) = 24.33 kOhm
xr2n_14 LN13 LN14 VSSA rppd w=1u l=3.516u  ; 973 Ohm: tap 14 at R(k) = 25.31 kOhm
xr2n_15 LN14 LN15 VSSA rppd w=1u l=3.668u  ; 1012 Ohm: tap 15 at R(k) = 26.32 kOhm

* R2 tap switches, INN side
xswn_0 LN0 SELB0 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_1 LN1 SELB1 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_2 LN2 SELB2 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_3 LN3 SELB3 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_4 LN4 SELB4 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_5 LN5 SELB5 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_6 LN6 SELB6 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_7 LN7 SELB7 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_8 LN8 SELB8 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_9 LN9 SELB9 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_10 LN10 SELB10 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_11 LN11 SELB11 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_12 LN12 SELB12 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_13 LN13 SELB13 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_14 LN14 SELB14 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)
xswn_15 LN15 SELB15 T T sg13_hv_pmos w=150u l=0.5u  ; Ron about 70 Ohm at ss_hot, under 0.5 % of R(0)

* NMOS loads: fixed part from IBN (3 units each side, 15 uA)
xload_fixp0 OUTP IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit, 5 uA
xload_fixp1 OUTP IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit, 5 uA
xload_fixp2 OUTP IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit, 5 uA
xload_fixn0 OUTN IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit, 5 uA
xload_fixn1 OUTN IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit, 5 uA
xload_fixn2 OUTN IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit, 5 uA

* NMOS loads: CMFB-steered part (4 units each side, 10 uA with DAC2's 5 uA average per side)
xload_cmp0 OUTP YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; 1:1 mirror of the Y diode; l=2u keeps the gate line fast
xload_cmp1 OUTP YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; 1:1 mirror of the Y diode; l=2u keeps the gate line fast
xload_cmp2 OUTP YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; 1:1 mirror of the Y diode; l=2u keeps the gate line fast
xload_cmp3 OUTP YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; 1:1 mirror of the Y diode; l=2u keeps the gate line fast
xload_cmn0 OUTN YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; 1:1 mirror of the Y diode; l=2u keeps the gate line fast
xload_cmn1 OUTN YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; 1:1 mirror of the Y diode; l=2u keeps the gate line fast
xload_cmn2 OUTN YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; 1:1 mirror of the Y diode; l=2u keeps the gate line fast
xload_cmn3 OUTN YL VSSA VSSA sg13_hv_nmos w=2u l=2u  ; 1:1 mirror of the Y diode; l=2u keeps the gate line fast

* CMFB2 tails
xcm_tail_a TA PB VDDA VDDA sg13_hv_pmos w=20u l=2u  ; two PMOS units, 10 uA
xcm_tail_b TB PB VDDA VDDA sg13_hv_pmos w=20u l=2u  ; two PMOS units, 10 uA

* CMFB2 sense pairs (gates only: no load on the differential output)
xcm_a1 X OUTP TA TA sg13_hv_pmos w=2u l=2u  ; long L, large Vov for a wide linear range
xcm_a2 Y VCM2 TA TA sg13_hv_pmos w=2u l=2u  ; reference side
xcm_b1 X OUTN TB TB sg13_hv_pmos w=2u l=2u  ; long L, large Vov for a wide linear range
xcm_b2 Y VCM2 TB TB sg13_hv_pmos w=2u l=2u  ; reference side

* CMFB2 diodes
xcm_x0 X X VSSA VSSA sg13_hv_nmos w=2u l=2u  ; dummy diode, keeps the pairs symmetric
xcm_x1 X X VSSA VSSA sg13_hv_nmos w=2u l=2u  ; dummy diode
xcm_x2 X X VSSA VSSA sg13_hv_nmos w=2u l=2u  ; dummy diode
xcm_x3 X X VSSA VSSA sg13_hv_nmos w=2u l=2u  ; dummy diode
xcm_y0 Y Y VSSA VSSA sg13_hv_nmos w=2u l=2u  ; Y diode, mirrors to the loads
xcm_y1 Y Y VSSA VSSA sg13_hv_nmos w=2u l=2u  ; Y diode
xcm_y2 Y Y VSSA VSSA sg13_hv_nmos w=2u l=2u  ; Y diode
xcm_y3 Y Y VSSA VSSA sg13_hv_nmos w=2u l=2u  ; Y diode

* CMFB2 stability probe (0 V and 0 A; AC only in the cmfb2_stb bench)
vstb YL Y dc 0 ac {stbv}
istb VSSA Y dc 0 ac {stbi}

* resonator Gm_r tail
xres_tail TR PB VDDA VDDA sg13_hv_pmos w=8u l=2u  ; 0.8 PMOS unit: I_r = 4 uA

* resonator Gm_r pair: gate OUTP drains into RESP
xres_p RESP OUTP RSP RSP sg13_hv_pmos w=20u l=1u  ; own well, 2 uA
xres_n RESN OUTN RSN RSN sg13_hv_pmos w=20u l=1u  ; own well, 2 uA
xrr_p TR RSP VSSA rppd w=0.5u l=495.98u  ; 252 kOhm: Gm_r = 1/(Rr + 1/gm) = 3.5 uS
xrr_n TR RSN VSSA rppd w=0.5u l=495.98u  ; 252 kOhm

* wire estimates
cw_outp OUTP VSSA 10f  ; wire estimate
cw_outn OUTN VSSA 10f  ; wire estimate

.ends int2_core
