* int1_core: first integrator core: PMOS Caprio quad (Gm1 = 1/R1), trim ladders, replicas, loads, CMFB1
.subckt int1_core VDDA VSSA INP INN OUTP OUTN REPT REPB VCMI VCM1 IBN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ params: stbv=0

* Caprio quad, own wells
XP1 OUTP INP A A sg13_hv_pmos w=120u l=1u ng=8  ; wide: Vsg 0.80 V at 60 uA for VCMI headroom, L=1u for ro
XP2 OUTN INN B B sg13_hv_pmos w=120u l=1u ng=8  ; equal to P1
XP3 B A C C sg13_hv_pmos w=120u l=1u ng=8  ; equal to P2: Vsg terms cancel, V(C)-V(D) = vin
XP4 A B D D sg13_hv_pmos w=120u l=1u ng=8  ; equal to P1: Vsg terms cancel

* R1 ladder, C side

XR1C0 C CT0 VSSA rppd w=2u l=56.08u  ; tap 0: 7.31 kOhm with switch
XR1C1 CT0 CT1 VSSA rppd w=2u l=1.99u  ; tap 1: 7.60 kOhm with switch
XR1C2 CT1 CT2 VSSA rppd w=2u l=2.08u  ; tap 2: 7.90 kOhm with switch
XR1C3 CT2 CT3 VSSA rppd w=2u l=2.18u  ; tap 3: 8.22 kOhm with switch
XR1C4 CT3 CT4 VSSA rppd w=2u l=2.27u  ; tap 4: 8.55 kOhm with switch
XR1C5 CT4 CT5 VSSA rppd w=2u l=2.38u  ; tap 5: 8.89 kOhm with switch
XR1C6 CT5 CT6 VSSA rppd w=2u l=2.48u  ; tap 6: 9.25 kOhm with switch
XR1C7 CT6 CT7 VSSA rppd w=2u l=2.59u  ; tap 7: 9.62 kOhm with switch
XR1C8 CT7 CT8 VSSA rppd w=2u l=2.71u  ; tap 8: 10.00 kOhm with switch
XR1C9 CT8 CT9 VSSA rppd w=2u l=2.82u  ; tap 9: 10.40 kOhm with switch
XR1C10 CT9 CT10 VSSA rppd w=2u l=2.95u  ; tap 10: 10.82 kOhm with switch
XR1C11 CT10 CT11 VSSA rppd w=2u l=3.08u  ; tap 11: 11.25 kOhm with switch
XR1C12 CT11 CT12 VSSA rppd w=2u l=3.21u  ; tap 12: 11.70 kOhm with switch
XR1C13 CT12 CT13 VSSA rppd w=2u l=3.35u  ; tap 13: 12.17 kOhm with switch
XR1C14 CT13 CT14 VSSA rppd w=2u l=3.5u  ; tap 14: 12.65 kOhm with switch
XR1C15 CT14 CT15 VSSA rppd w=2u l=3.65u  ; tap 15: 13.16 kOhm with switch
XS1C0 CT0 SELB0 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C1 CT1 SELB1 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C2 CT2 SELB2 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C3 CT3 SELB3 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C4 CT4 SELB4 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C5 CT5 SELB5 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C6 CT6 SELB6 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C7 CT7 SELB7 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C8 CT8 SELB8 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C9 CT9 SELB9 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C10 CT10 SELB10 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C11 CT11 SELB11 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C12 CT12 SELB12 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C13 CT13 SELB13 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C14 CT14 SELB14 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1
XS1C15 CT15 SELB15 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; Ron 25 Ohm tt, 37 Ohm ss_hot: under 0.5 % of R1

* R1 ladder, D side
XR1D0 D DT0 VSSA rppd w=2u l=56.08u  ; tap 0: 7.31 kOhm with switch
XR1D1 DT0 DT1 VSSA rppd w=2u l=1.99u  ; tap 1: 7.60 kOhm with switch
XR1D2 DT1 DT2 VSSA rppd w=2u l=2.08u  ; tap 2: 7.90 kOhm with switch
XR1D3 DT2 DT3 VSSA rppd w=2u l=2.18u  ; tap 3: 8.22 kOhm with switch
XR1D4 DT3 DT4 VSSA rppd w=2u l=2.27u  ; tap 4: 8.55 kOhm with switch
XR1D5 DT4 DT5 VSSA rppd w=2u l=2.38u  ; tap 5: 8.89 kOhm with switch
XR1D6 DT5 DT6 VSSA rppd w=2u l=2.48u  ; tap 6: 9.25 kOhm with switch
XR1D7 DT6 DT7 VSSA rppd w=2u l=2.59u  ; tap 7: 9.62 kOhm with switch
XR1D8 DT7 DT8 VSSA rppd w=2u l=2.71u  ; tap 8: 10.00 kOhm with switch
XR1D9 DT8 DT9 VSSA rppd w=2u l=2.82u  ; tap 9: 10.40 kOhm with switch
XR1D10 DT9 DT10 VSSA rppd w=2u l=2.95u  ; tap 10: 10.82 kOhm with switch
XR1D11 DT10 DT11 VSSA rppd w=2u l=3.08u  ; tap 11: 11.25 kOhm with switch
XR1D12 DT11 DT12 VSSA rppd w=2u l=3.21u  ; tap 12: 11.70 kOhm with switch
XR1D13 DT12 DT13 VSSA rppd w=2u l=3.35u  ; tap 13: 12.17 kOhm with switch
XR1D14 DT13 DT14 VSSA rppd w=2u l=3.5u  ; tap 14: 12.65 kOhm with switch
XR1D15 DT14 DT15 VSSA rppd w=2u l=3.65u  ; tap 15: 13.16 kOhm with switch
XS1D0 DT0 SELB0 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D1 DT1 SELB1 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D2 DT2 SELB2 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D3 DT3 SELB3 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D4 DT4 SELB4 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D5 DT5 SELB5 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D6 DT6 SELB6 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D7 DT7 SELB7 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D8 DT8 SELB8 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D9 DT9 SELB9 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D10 DT10 SELB10 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D11 DT11 SELB11 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D12 DT12 SELB12 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D13 DT13 SELB13 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D14 DT14 SELB14 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side
XS1D15 DT15 SELB15 VDDA VDDA sg13_hv_pmos w=240u l=0.5u ng=16  ; as the C side

* replica ladder Rrep
XRREP0 REPT RT0 VSSA rppd w=2u l=225.32u  ; tap 0: 29.23 kOhm with switch
XRREP1 RT0 RT1 VSSA rppd w=2u l=8.78u  ; tap 1: 30.40 kOhm with switch
XRREP2 RT1 RT2 VSSA rppd w=2u l=9.14u  ; tap 2: 31.61 kOhm with switch
XRREP3 RT2 RT3 VSSA rppd w=2u l=9.51u  ; tap 3: 32.88 kOhm with switch
XRREP4 RT3 RT4 VSSA rppd w=2u l=9.91u  ; tap 4: 34.19 kOhm with switch
XRREP5 RT4 RT5 VSSA rppd w=2u l=10.31u  ; tap 5: 35.56 kOhm with switch
XRREP6 RT5 RT6 VSSA rppd w=2u l=10.74u  ; tap 6: 36.98 kOhm with switch
XRREP7 RT6 RT7 VSSA rppd w=2u l=11.18u  ; tap 7: 38.46 kOhm with switch
XRREP8 RT7 RT8 VSSA rppd w=2u l=11.63u  ; tap 8: 40.00 kOhm with switch
XRREP9 RT8 RT9 VSSA rppd w=2u l=12.11u  ; tap 9: 41.60 kOhm with switch
XRREP10 RT9 RT10 VSSA rppd w=2u l=12.61u  ; tap 10: 43.26 kOhm with switch
XRREP11 RT10 RT11 VSSA rppd w=2u l=13.12u  ; tap 11: 44.99 kOhm with switch
XRREP12 RT11 RT12 VSSA rppd w=2u l=13.66u  ; tap 12: 46.79 kOhm with switch
XRREP13 RT12 RT13 VSSA rppd w=2u l=14.21u  ; tap 13: 48.67 kOhm with switch
XRREP14 RT13 RT14 VSSA rppd w=2u l=14.79u  ; tap 14: 50.61 kOhm with switch
XRREP15 RT14 RT15 VSSA rppd w=2u l=15.4u  ; tap 15: 52.64 kOhm with switch
XSREP0 RT0 SEL0 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP1 RT1 SEL1 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP2 RT2 SEL2 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP3 RT3 SEL3 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP4 RT4 SEL4 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP5 RT5 SEL5 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP6 RT6 SEL6 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP7 RT7 SEL7 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP8 RT8 SEL8 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP9 RT9 SEL9 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP10 RT10 SEL10 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP11 RT11 SEL11 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP12 RT12 SEL12 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP13 RT13 SEL13 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP14 RT14 SEL14 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep
XSREP15 RT15 SEL15 REPB VSSA sg13_hv_nmos w=20u l=0.5u ng=2  ; Ron 77 Ohm tt, 106 Ohm ss_hot: 0.27 % of Rrep

* VCMI replica half quad
XRVC0 CR VT0 VSSA rppd w=2u l=225.14u  ; tap 0: 29.23 kOhm with switch
XRVC1 VT0 VT1 VSSA rppd w=2u l=8.78u  ; tap 1: 30.40 kOhm with switch
XRVC2 VT1 VT2 VSSA rppd w=2u l=9.14u  ; tap 2: 31.61 kOhm with switch
XRVC3 VT2 VT3 VSSA rppd w=2u l=9.51u  ; tap 3: 32.88 kOhm with switch
XRVC4 VT3 VT4 VSSA rppd w=2u l=9.91u  ; tap 4: 34.19 kOhm with switch
XRVC5 VT4 VT5 VSSA rppd w=2u l=10.31u  ; tap 5: 35.56 kOhm with switch
XRVC6 VT5 VT6 VSSA rppd w=2u l=10.74u  ; tap 6: 36.98 kOhm with switch
XRVC7 VT6 VT7 VSSA rppd w=2u l=11.18u  ; tap 7: 38.46 kOhm with switch
XRVC8 VT7 VT8 VSSA rppd w=2u l=11.63u  ; tap 8: 40.00 kOhm with switch
XRVC9 VT8 VT9 VSSA rppd w=2u l=12.11u  ; tap 9: 41.60 kOhm with switch
XRVC10 VT9 VT10 VSSA rppd w=2u l=12.61u  ; tap 10: 43.26 kOhm with switch
XRVC11 VT10 VT11 VSSA rppd w=2u l=13.12u  ; tap 11: 44.99 kOhm with switch
XRVC12 VT11 VT12 VSSA rppd w=2u l=13.66u  ; tap 12: 46.79 kOhm with switch
XRVC13 VT12 VT13 VSSA rppd w=2u l=14.21u  ; tap 13: 48.67 kOhm with switch
XRVC14 VT13 VT14 VSSA rppd w=2u l=14.79u  ; tap 14: 50.61 kOhm with switch
XRVC15 VT14 VT15 VSSA rppd w=2u l=15.4u  ; tap 15: 52.64 kOhm with switch
XSVC0 VT0 SELB0 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC1 VT1 SELB1 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC2 VT2 SELB2 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC3 VT3 SELB3 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC4 VT4 SELB4 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC5 VT5 SELB5 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC6 VT6 SELB6 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC7 VT7 SELB7 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC8 VT8 SELB8 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC9 VT9 SELB9 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC10 VT10 SELB10 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC11 VT11 SELB11 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC12 VT12 SELB12 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC13 VT13 SELB13 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC14 VT14 SELB14 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XSVC15 VT15 SELB15 VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=4  ; quarter of the R1 switch: same Ron / R
XP3R AR AR CR CR sg13_hv_pmos w=30u l=1u ng=2  ; quarter of P3 at quarter current, same fingers
XP1R VCMI VCMI AR AR sg13_hv_pmos w=30u l=1u ng=2  ; quarter of P1, gate = drain = VCMI

* degenerated output loads
XML1 OUTP X SP VSSA sg13_hv_nmos w=8u l=2u  ; 22 uA, Vdsat 0.29 V: 0.2 V on RL1 still fits
XML2 OUTN X SN VSSA sg13_hv_nmos w=8u l=2u  ; equal to ML1
XRL1 SP VSSA VSSA rppd w=2u l=70u  ; 9.1 kOhm: mismatch and noise divided by 1 + gm Rs
XRL2 SN VSSA VSSA rppd w=2u l=70u  ; equal to RL1

* CMFB1 bias
XMB0 VPB IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit, 5 uA
XMPD VPB VPB VDDA VDDA sg13_hv_pmos w=4u l=4u  ; PMOS unit, long L for matching
XMTA1 TA VPB VDDA VDDA sg13_hv_pmos w=4u l=4u  ; tail A: two units, 10 uA
XMTA2 TA VPB VDDA VDDA sg13_hv_pmos w=4u l=4u  ; tail A, second unit
XMTB1 TB VPB VDDA VDDA sg13_hv_pmos w=4u l=4u  ; tail B: two units, 10 uA
XMTB2 TB VPB VDDA VDDA sg13_hv_pmos w=4u l=4u  ; tail B, second unit

* CM loop probes (0 V; AC only in cmfb1_stb)
VSTBP OUTP GP dc 0 ac {stbv}
VSTBN OUTN GN dc 0 ac {stbv}

* CMFB1 sense pairs
XRA1 TA SA1 VSSA rppd w=1u l=230u  ; 60 kOhm, 0.3 V at 5 uA: linear range, lower CM loop gm
XRA2 TA SA2 VSSA rppd w=1u l=230u  ; equal to RA1
XRB1 TB SB1 VSSA rppd w=1u l=230u  ; equal to RA1
XRB2 TB SB2 VSSA rppd w=1u l=230u  ; equal to RA1
XMA1 Y GP SA1 TA sg13_hv_pmos w=4u l=1u  ; senses OUTP at a gate only; small for low load
XMA2 X VCM1 SA2 TA sg13_hv_pmos w=4u l=1u  ; reference side
XMB1 Y GN SB1 TB sg13_hv_pmos w=4u l=1u  ; senses OUTN
XMB2 X VCM1 SB2 TB sg13_hv_pmos w=4u l=1u  ; reference side

* CMFB1 mirror
XMNY Y Y VSSA VSSA sg13_hv_nmos w=4u l=2u  ; diode, 10 uA
XMNX X Y VSSA VSSA sg13_hv_nmos w=4u l=2u  ; mirror output, high-impedance node X

* CM loop compensation
XCCP X ZP cap_cmim w=13u l=13u  ; 0.26 pF Miller over the loads: CM unity gain 5 MHz
XCCN X ZN cap_cmim w=13u l=13u  ; equal to CCP: no differential signal at X
XRCP ZP OUTP VSSA rppd w=1u l=65u  ; 17 kOhm = 1/gm of the degenerated load: no RHP zero
XRCN ZN OUTN VSSA rppd w=1u l=65u  ; equal to RCP
.ends int1_core
