* int2_core: second integrator Gm2 (boosted degenerated PMOS pair, trimmed R2), NMOS loads, CMFB2, resonator Gm_r
.subckt int2_core VDDA VSSA INP INN OUTP OUTN RESP RESN VCM2 IBN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ params: stbv=0 stbi=0 bstv=0 bsti=0

* PMOS bias line
xbias_unit PB IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; one IBN unit, 5 uA
xbias_diode PB PB VDDA VDDA sg13_hv_pmos w=10u l=2u  ; PMOS unit, 5 uA

* degenerated PMOS bias line for the boost sources
xpd_unit PD IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; one IBN unit, 5 uA
xpd_diode PD PD PDS VDDA sg13_hv_pmos w=10u l=2u  ; PMOS unit on 160 kOhm
xpd_res VDDA PDS VSSA rppd w=0.5u l=308u  ; 160 kOhm, 0.8 V

* degenerated NMOS bias line for the fixed loads
xnb_src NB PB VDDA VDDA sg13_hv_pmos w=10u l=2u  ; one PMOS unit, 5 uA
xnb_diode NB NB NBS VSSA sg13_hv_nmos w=4u l=2u
xnb_res NBS VSSA VSSA rppd w=0.5u l=154u  ; 80 kOhm, 0.4 V as in each load unit

* Gm2 tail
xtail T PB VDDA VDDA sg13_hv_pmos w=160u l=2u  ; 16 PMOS units, 2 x 40 uA: 10 uA sense, 30 uA main

* Gm2 pair, INP side
* The loop holds the sense current at half the GP source's 20 uA, so SP follows INP and the main device takes
* the whole R2 current change. A noise current at GP or KP reaches the output as it is, so every device that sets
* those currents is degenerated: by 0.3 V in the mirror (headroom under the sense drain) and 0.8 V in the source.
xsen_p KP INP SP SP sg13_hv_pmos w=100u l=0.5u  ; own well with xin_p, 10 uA; its noise is input-referred as it is
xin_p OUTN GPM SP SP sg13_hv_pmos w=100u l=0.5u  ; 30 uA, OUTN is the drain of the INP side
xk_p KP KP KSP VSSA sg13_hv_nmos w=8u l=0.5u  ; sense diode, 10 uA; short L keeps the gate load on KP small
xrk_p KSP VSSA VSSA rppd w=0.5u l=57.75u  ; 30 kOhm
xck_p KSP VSSA cap_cmim w=26u l=26u  ; 1 pF bypass from 5 MHz: KP stays at 1/gm for the boost loop, the band sees 30 kOhm
xg_p0 GP KP GSP0 VSSA sg13_hv_nmos w=8u l=0.5u  ; two diode units with their own R and C: 1:2 step-up, 20 uA
xrg_p0 GSP0 VSSA VSSA rppd w=0.5u l=57.75u
xcg_p0 GSP0 VSSA cap_cmim w=26u l=26u
xg_p1 GP KP GSP1 VSSA sg13_hv_nmos w=8u l=0.5u
xrg_p1 GSP1 VSSA VSSA rppd w=0.5u l=57.75u
xcg_p1 GSP1 VSSA cap_cmim w=26u l=26u
xgl_p GP PD GLP VDDA sg13_hv_pmos w=40u l=2u  ; four PD units, 20 uA
xrgl_p VDDA GLP VSSA rppd w=2u l=308u  ; 40 kOhm, 0.8 V
xcgp_p GP VSSA cap_cmim w=8u l=8u  ; 96 fF: boost loop 61 deg at ff_cold (73 fF gave 58.9); more costs Gm2 phase at 32 MHz

* boost-loop stability probe (0 V and 0 A; AC only in the boost_stb bench)
vbst GPM GP dc 0 ac {bstv}
ibst VSSA GP dc 0 ac {bsti}

* Gm2 pair, INN side
xsen_n KN INN SN SN sg13_hv_pmos w=100u l=0.5u
xin_n OUTP GN SN SN sg13_hv_pmos w=100u l=0.5u
xk_n KN KN KSN VSSA sg13_hv_nmos w=8u l=0.5u
xrk_n KSN VSSA VSSA rppd w=0.5u l=57.75u
xck_n KSN VSSA cap_cmim w=26u l=26u
xg_n0 GN KN GSN0 VSSA sg13_hv_nmos w=8u l=0.5u
xrg_n0 GSN0 VSSA VSSA rppd w=0.5u l=57.75u
xcg_n0 GSN0 VSSA cap_cmim w=26u l=26u
xg_n1 GN KN GSN1 VSSA sg13_hv_nmos w=8u l=0.5u
xrg_n1 GSN1 VSSA VSSA rppd w=0.5u l=57.75u
xcg_n1 GSN1 VSSA cap_cmim w=26u l=26u
xgl_n GN PD GLN VDDA sg13_hv_pmos w=40u l=2u
xrgl_n VDDA GLN VSSA rppd w=2u l=308u
xcgp_n GN VSSA cap_cmim w=8u l=8u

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
* The wells sit on VDDA, not on T: 32 wells on the tail node let every common-mode step of v1 (a DAC1 edge)
* charge them from the pair (an off switch's gate over its well is full oxide capacitance), and CM2 followed the
* transition count in 8-cycle windows by 9 mV peak to peak.
xswp_0 LP0 SELB0 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32  ; carries the 40 uA of its side; 500u for the body effect of a VDDA well
xswp_1 LP1 SELB1 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_2 LP2 SELB2 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_3 LP3 SELB3 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_4 LP4 SELB4 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_5 LP5 SELB5 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_6 LP6 SELB6 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_7 LP7 SELB7 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_8 LP8 SELB8 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_9 LP9 SELB9 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_10 LP10 SELB10 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_11 LP11 SELB11 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_12 LP12 SELB12 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_13 LP13 SELB13 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_14 LP14 SELB14 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswp_15 LP15 SELB15 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32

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
xswn_0 LN0 SELB0 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32  ; as the INP side
xswn_1 LN1 SELB1 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_2 LN2 SELB2 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_3 LN3 SELB3 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_4 LN4 SELB4 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_5 LN5 SELB5 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_6 LN6 SELB6 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_7 LN7 SELB7 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_8 LN8 SELB8 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_9 LN9 SELB9 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_10 LN10 SELB10 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_11 LN11 SELB11 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_12 LN12 SELB12 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_13 LN13 SELB13 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_14 LN14 SELB14 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32
xswn_15 LN15 SELB15 T VDDA sg13_hv_pmos w=500u l=0.5u ng=32

* fixed loads, degenerated for noise (12.5 uA per side, 0.4 V)
xload_fixp0 OUTP NB RFP0 VSSA sg13_hv_nmos w=4u l=2u
xrl_fixp0 RFP0 VSSA VSSA rppd w=0.5u l=154u
xload_fixp1 OUTP NB RFP1 VSSA sg13_hv_nmos w=4u l=2u
xrl_fixp1 RFP1 VSSA VSSA rppd w=0.5u l=154u
xload_fixp2 OUTP NB RFP2 VSSA sg13_hv_nmos w=2u l=2u
xrl_fixp2 RFP2 VSSA VSSA rppd w=0.5u l=308u
xload_fixn0 OUTN NB RFN0 VSSA sg13_hv_nmos w=4u l=2u
xrl_fixn0 RFN0 VSSA VSSA rppd w=0.5u l=154u
xload_fixn1 OUTN NB RFN1 VSSA sg13_hv_nmos w=4u l=2u
xrl_fixn1 RFN1 VSSA VSSA rppd w=0.5u l=154u
xload_fixn2 OUTN NB RFN2 VSSA sg13_hv_nmos w=2u l=2u
xrl_fixn2 RFN2 VSSA VSSA rppd w=0.5u l=308u

* CMFB-steered loads (5 uA per side, 0.4 V; small devices because the resistors set the noise)
xload_cmp0 OUTP YL RCP0 VSSA sg13_hv_nmos w=2u l=1u
xrl_cmp0 RCP0 VSSA VSSA rppd w=0.5u l=308u
xload_cmp1 OUTP YL RCP1 VSSA sg13_hv_nmos w=2u l=1u
xrl_cmp1 RCP1 VSSA VSSA rppd w=0.5u l=308u
xload_cmn0 OUTN YL RCN0 VSSA sg13_hv_nmos w=2u l=1u
xrl_cmn0 RCN0 VSSA VSSA rppd w=0.5u l=308u
xload_cmn1 OUTN YL RCN1 VSSA sg13_hv_nmos w=2u l=1u
xrl_cmn1 RCN1 VSSA VSSA rppd w=0.5u l=308u

* CMFB2 tails
xcm_tail_a TA PB VDDA VDDA sg13_hv_pmos w=20u l=2u  ; two PMOS units, 10 uA
xcm_tail_b TB PB VDDA VDDA sg13_hv_pmos w=20u l=2u  ; two PMOS units, 10 uA

* CMFB2 sense pairs (gates only: no load on the differential output)
xcm_a1 X OUTP TA TA sg13_hv_pmos w=2u l=2u  ; long L, large Vov for a wide linear range
xcm_a2 Y VCM2 TA TA sg13_hv_pmos w=2u l=2u
xcm_b1 X OUTN TB TB sg13_hv_pmos w=2u l=2u
xcm_b2 Y VCM2 TB TB sg13_hv_pmos w=2u l=2u

* CMFB2 diodes (degenerated as the loads, Y mirrors 2:1 onto each side)
xcm_x0 X X RX0 VSSA sg13_hv_nmos w=2u l=1u
xrcm_x0 RX0 VSSA VSSA rppd w=0.5u l=308u
xcm_x1 X X RX1 VSSA sg13_hv_nmos w=2u l=1u
xrcm_x1 RX1 VSSA VSSA rppd w=0.5u l=308u
xcm_x2 X X RX2 VSSA sg13_hv_nmos w=2u l=1u
xrcm_x2 RX2 VSSA VSSA rppd w=0.5u l=308u
xcm_x3 X X RX3 VSSA sg13_hv_nmos w=2u l=1u
xrcm_x3 RX3 VSSA VSSA rppd w=0.5u l=308u
xcm_y0 Y Y RY0 VSSA sg13_hv_nmos w=2u l=1u
xrcm_y0 RY0 VSSA VSSA rppd w=0.5u l=308u
xcm_y1 Y Y RY1 VSSA sg13_hv_nmos w=2u l=1u
xrcm_y1 RY1 VSSA VSSA rppd w=0.5u l=308u
xcm_y2 Y Y RY2 VSSA sg13_hv_nmos w=2u l=1u
xrcm_y2 RY2 VSSA VSSA rppd w=0.5u l=308u
xcm_y3 Y Y RY3 VSSA sg13_hv_nmos w=2u l=1u
xrcm_y3 RY3 VSSA VSSA rppd w=0.5u l=308u

* CMFB2 integrating path
* Z integrates half the Y current against one IBN unit and steers a second load pair, so the static CM error no
* longer depends on how far DAC2's 20 uA (VREF/Rrep) is from the IBN-made pair and load currents. Its copy of Y
* sits on YL, after the probe, so cmfb2_stb sees both paths. The zero near 1 MHz costs the CM loop a few degrees.
xzy0 ZM YL RZY0 VSSA sg13_hv_nmos w=2u l=1u
xrzy0 RZY0 VSSA VSSA rppd w=0.5u l=308u
xzy1 ZM YL RZY1 VSSA sg13_hv_nmos w=2u l=1u
xrzy1 RZY1 VSSA VSSA rppd w=0.5u l=308u
xzm_d ZM ZM VDDA VDDA sg13_hv_pmos w=4u l=2u
xzm_o Z ZM VDDA VDDA sg13_hv_pmos w=4u l=2u
xzr Z IBN VSSA VSSA sg13_hv_nmos w=2.03u l=4u  ; 1.5 % above a unit: offsets the Y copy, which runs at a higher Vds than Y
xcz Z VSSA cap_cmim w=20u l=20u  ; 0.6 pF
xload_ip OUTP Z RIP VSSA sg13_hv_nmos w=2u l=1u  ; 2 to 4 uA over the corners
xrl_ip RIP VSSA VSSA rppd w=0.5u l=154u
xload_in OUTN Z RIN VSSA sg13_hv_nmos w=2u l=1u
xrl_in RIN VSSA VSSA rppd w=0.5u l=154u

* CMFB2 stability probe (0 V and 0 A; AC only in the cmfb2_stb bench)
vstb YL Y dc 0 ac {stbv}
istb VSSA Y dc 0 ac {stbi}

* resonator Gm_r tail
xres_tail TR PB VDDA VDDA sg13_hv_pmos w=16u l=2u  ; 1.6 PMOS units: 8 uA

* resonator Gm_r pair: gate OUTP drains into RESP
xres_p RESP OUTP RSP RSP sg13_hv_pmos w=40u l=1u  ; own well, 4 uA
xres_n RESN OUTN RSN RSN sg13_hv_pmos w=40u l=1u

* Gm_r degeneration ladder, OUTP side
* The taps follow R2's ratios with 12 kOhm of the pair's 1/gm counted in, so Gm_r/Gm1 holds at every code.
xrr_p0 RSP LRP0 VSSA rppd w=0.5u l=175.275u  ; tap 0 at 90.0 kOhm with the switch's 0.6 kOhm
xrr_p1 LRP0 LRP1 VSSA rppd w=0.5u l=7.729u
xrr_p2 LRP1 LRP2 VSSA rppd w=0.5u l=8.058u
xrr_p3 LRP2 LRP3 VSSA rppd w=0.5u l=8.387u
xrr_p4 LRP3 LRP4 VSSA rppd w=0.5u l=8.743u
xrr_p5 LRP4 LRP5 VSSA rppd w=0.5u l=9.100u
xrr_p6 LRP5 LRP6 VSSA rppd w=0.5u l=9.483u
xrr_p7 LRP6 LRP7 VSSA rppd w=0.5u l=9.867u
xrr_p8 LRP7 LRP8 VSSA rppd w=0.5u l=10.251u  ; tap 8 at 127.6 kOhm: Gm_r = 7 uS as before
xrr_p9 LRP8 LRP9 VSSA rppd w=0.5u l=10.689u
xrr_p10 LRP9 LRP10 VSSA rppd w=0.5u l=11.128u
xrr_p11 LRP10 LRP11 VSSA rppd w=0.5u l=11.567u
xrr_p12 LRP11 LRP12 VSSA rppd w=0.5u l=12.060u
xrr_p13 LRP12 LRP13 VSSA rppd w=0.5u l=12.553u
xrr_p14 LRP13 LRP14 VSSA rppd w=0.5u l=13.047u
xrr_p15 LRP14 LRP15 VSSA rppd w=0.5u l=13.595u

* Gm_r tap switches, OUTP side
xsr_p0 LRP0 SELB0 TR VDDA sg13_hv_pmos w=4u l=0.45u  ; 4 uA: 0.6 kOhm at TR's 2.3 V
xsr_p1 LRP1 SELB1 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p2 LRP2 SELB2 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p3 LRP3 SELB3 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p4 LRP4 SELB4 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p5 LRP5 SELB5 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p6 LRP6 SELB6 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p7 LRP7 SELB7 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p8 LRP8 SELB8 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p9 LRP9 SELB9 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p10 LRP10 SELB10 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p11 LRP11 SELB11 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p12 LRP12 SELB12 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p13 LRP13 SELB13 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p14 LRP14 SELB14 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_p15 LRP15 SELB15 TR VDDA sg13_hv_pmos w=4u l=0.45u

* Gm_r degeneration ladder, OUTN side
xrr_n0 RSN LRN0 VSSA rppd w=0.5u l=175.275u
xrr_n1 LRN0 LRN1 VSSA rppd w=0.5u l=7.729u
xrr_n2 LRN1 LRN2 VSSA rppd w=0.5u l=8.058u
xrr_n3 LRN2 LRN3 VSSA rppd w=0.5u l=8.387u
xrr_n4 LRN3 LRN4 VSSA rppd w=0.5u l=8.743u
xrr_n5 LRN4 LRN5 VSSA rppd w=0.5u l=9.100u
xrr_n6 LRN5 LRN6 VSSA rppd w=0.5u l=9.483u
xrr_n7 LRN6 LRN7 VSSA rppd w=0.5u l=9.867u
xrr_n8 LRN7 LRN8 VSSA rppd w=0.5u l=10.251u
xrr_n9 LRN8 LRN9 VSSA rppd w=0.5u l=10.689u
xrr_n10 LRN9 LRN10 VSSA rppd w=0.5u l=11.128u
xrr_n11 LRN10 LRN11 VSSA rppd w=0.5u l=11.567u
xrr_n12 LRN11 LRN12 VSSA rppd w=0.5u l=12.060u
xrr_n13 LRN12 LRN13 VSSA rppd w=0.5u l=12.553u
xrr_n14 LRN13 LRN14 VSSA rppd w=0.5u l=13.047u
xrr_n15 LRN14 LRN15 VSSA rppd w=0.5u l=13.595u

* Gm_r tap switches, OUTN side
xsr_n0 LRN0 SELB0 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n1 LRN1 SELB1 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n2 LRN2 SELB2 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n3 LRN3 SELB3 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n4 LRN4 SELB4 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n5 LRN5 SELB5 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n6 LRN6 SELB6 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n7 LRN7 SELB7 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n8 LRN8 SELB8 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n9 LRN9 SELB9 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n10 LRN10 SELB10 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n11 LRN11 SELB11 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n12 LRN12 SELB12 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n13 LRN13 SELB13 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n14 LRN14 SELB14 TR VDDA sg13_hv_pmos w=4u l=0.45u
xsr_n15 LRN15 SELB15 TR VDDA sg13_hv_pmos w=4u l=0.45u

* wire estimates
cw_outp OUTP VSSA 10f
cw_outn OUTN VSSA 10f

.ends int2_core
