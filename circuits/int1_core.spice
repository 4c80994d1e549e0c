* int1_core: first integrator core, PMOS Caprio quad with Gm1 = 1/R1, trim ladders, replicas, loads and CMFB1
.subckt int1_core VDDA VSSA INP INN OUTP OUTN REPT REPB VCMI VCM1 IBN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ SENP SENN

* Caprio quad, each device in its own well
XP1 OUTP INP A A sg13_hv_pmos w=240u l=1u ng=16  ; 120 uA: keeps Vsg near the first cut's for VCMI headroom
XP2 OUTN INN B B sg13_hv_pmos w=240u l=1u ng=16
XP3 B A C C sg13_hv_pmos w=240u l=1u ng=16  ; equal to P1 and P2, so the Vsg terms cancel
XP4 A B D D sg13_hv_pmos w=240u l=1u ng=16

* R1 ladder, C side
XR1C0 C CT0 VSSA rppd w=4u l=56.08u  ; 5.0 kOhm at tap 8, 4 % a tap
XR1C1 CT0 CT1 VSSA rppd w=4u l=1.99u
XR1C2 CT1 CT2 VSSA rppd w=4u l=2.08u
XR1C3 CT2 CT3 VSSA rppd w=4u l=2.18u
XR1C4 CT3 CT4 VSSA rppd w=4u l=2.27u
XR1C5 CT4 CT5 VSSA rppd w=4u l=2.38u
XR1C6 CT5 CT6 VSSA rppd w=4u l=2.48u
XR1C7 CT6 CT7 VSSA rppd w=4u l=2.59u
XR1C8 CT7 CT8 VSSA rppd w=4u l=2.71u
XR1C9 CT8 CT9 VSSA rppd w=4u l=2.82u
XR1C10 CT9 CT10 VSSA rppd w=4u l=2.95u
XR1C11 CT10 CT11 VSSA rppd w=4u l=3.08u
XR1C12 CT11 CT12 VSSA rppd w=4u l=3.21u
XR1C13 CT12 CT13 VSSA rppd w=4u l=3.35u
XR1C14 CT13 CT14 VSSA rppd w=4u l=3.5u
XR1C15 CT14 CT15 VSSA rppd w=4u l=3.65u
XS1C0 CT0 SELB0 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32  ; Ron about 19 Ohm at ss_hot, under 0.5 % of R1
XS1C1 CT1 SELB1 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C2 CT2 SELB2 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C3 CT3 SELB3 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C4 CT4 SELB4 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C5 CT5 SELB5 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C6 CT6 SELB6 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C7 CT7 SELB7 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C8 CT8 SELB8 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C9 CT9 SELB9 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C10 CT10 SELB10 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C11 CT11 SELB11 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C12 CT12 SELB12 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C13 CT13 SELB13 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C14 CT14 SELB14 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1C15 CT15 SELB15 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32

* R1 ladder, D side
XR1D0 D DT0 VSSA rppd w=4u l=56.08u  ; as the C side
XR1D1 DT0 DT1 VSSA rppd w=4u l=1.99u
XR1D2 DT1 DT2 VSSA rppd w=4u l=2.08u
XR1D3 DT2 DT3 VSSA rppd w=4u l=2.18u
XR1D4 DT3 DT4 VSSA rppd w=4u l=2.27u
XR1D5 DT4 DT5 VSSA rppd w=4u l=2.38u
XR1D6 DT5 DT6 VSSA rppd w=4u l=2.48u
XR1D7 DT6 DT7 VSSA rppd w=4u l=2.59u
XR1D8 DT7 DT8 VSSA rppd w=4u l=2.71u
XR1D9 DT8 DT9 VSSA rppd w=4u l=2.82u
XR1D10 DT9 DT10 VSSA rppd w=4u l=2.95u
XR1D11 DT10 DT11 VSSA rppd w=4u l=3.08u
XR1D12 DT11 DT12 VSSA rppd w=4u l=3.21u
XR1D13 DT12 DT13 VSSA rppd w=4u l=3.35u
XR1D14 DT13 DT14 VSSA rppd w=4u l=3.5u
XR1D15 DT14 DT15 VSSA rppd w=4u l=3.65u
XS1D0 DT0 SELB0 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32  ; as the C side
XS1D1 DT1 SELB1 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D2 DT2 SELB2 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D3 DT3 SELB3 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D4 DT4 SELB4 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D5 DT5 SELB5 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D6 DT6 SELB6 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D7 DT7 SELB7 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D8 DT8 SELB8 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D9 DT9 SELB9 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D10 DT10 SELB10 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D11 DT11 SELB11 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D12 DT12 SELB12 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D13 DT13 SELB13 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D14 DT14 SELB14 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32
XS1D15 DT15 SELB15 VDDA VDDA sg13_hv_pmos w=480u l=0.5u ng=32

* replica ladder Rrep
XRREP0a REPT RT0_1 VSSA rppd w=4u l=56.08u  ; four strips of the R1 segment a segment: 4 R1 by construction, 20 kOhm at tap 8
XRREP0b RT0_1 RT0_2 VSSA rppd w=4u l=56.08u
XRREP0c RT0_2 RT0_3 VSSA rppd w=4u l=56.08u
XRREP0d RT0_3 RT0 VSSA rppd w=4u l=56.08u
XRREP1a RT0 RT1_1 VSSA rppd w=4u l=1.99u
XRREP1b RT1_1 RT1_2 VSSA rppd w=4u l=1.99u
XRREP1c RT1_2 RT1_3 VSSA rppd w=4u l=1.99u
XRREP1d RT1_3 RT1 VSSA rppd w=4u l=1.99u
XRREP2a RT1 RT2_1 VSSA rppd w=4u l=2.08u
XRREP2b RT2_1 RT2_2 VSSA rppd w=4u l=2.08u
XRREP2c RT2_2 RT2_3 VSSA rppd w=4u l=2.08u
XRREP2d RT2_3 RT2 VSSA rppd w=4u l=2.08u
XRREP3a RT2 RT3_1 VSSA rppd w=4u l=2.18u
XRREP3b RT3_1 RT3_2 VSSA rppd w=4u l=2.18u
XRREP3c RT3_2 RT3_3 VSSA rppd w=4u l=2.18u
XRREP3d RT3_3 RT3 VSSA rppd w=4u l=2.18u
XRREP4a RT3 RT4_1 VSSA rppd w=4u l=2.27u
XRREP4b RT4_1 RT4_2 VSSA rppd w=4u l=2.27u
XRREP4c RT4_2 RT4_3 VSSA rppd w=4u l=2.27u
XRREP4d RT4_3 RT4 VSSA rppd w=4u l=2.27u
XRREP5a RT4 RT5_1 VSSA rppd w=4u l=2.38u
XRREP5b RT5_1 RT5_2 VSSA rppd w=4u l=2.38u
XRREP5c RT5_2 RT5_3 VSSA rppd w=4u l=2.38u
XRREP5d RT5_3 RT5 VSSA rppd w=4u l=2.38u
XRREP6a RT5 RT6_1 VSSA rppd w=4u l=2.48u
XRREP6b RT6_1 RT6_2 VSSA rppd w=4u l=2.48u
XRREP6c RT6_2 RT6_3 VSSA rppd w=4u l=2.48u
XRREP6d RT6_3 RT6 VSSA rppd w=4u l=2.48u
XRREP7a RT6 RT7_1 VSSA rppd w=4u l=2.59u
XRREP7b RT7_1 RT7_2 VSSA rppd w=4u l=2.59u
XRREP7c RT7_2 RT7_3 VSSA rppd w=4u l=2.59u
XRREP7d RT7_3 RT7 VSSA rppd w=4u l=2.59u
XRREP8a RT7 RT8_1 VSSA rppd w=4u l=2.71u
XRREP8b RT8_1 RT8_2 VSSA rppd w=4u l=2.71u
XRREP8c RT8_2 RT8_3 VSSA rppd w=4u l=2.71u
XRREP8d RT8_3 RT8 VSSA rppd w=4u l=2.71u
XRREP9a RT8 RT9_1 VSSA rppd w=4u l=2.82u
XRREP9b RT9_1 RT9_2 VSSA rppd w=4u l=2.82u
XRREP9c RT9_2 RT9_3 VSSA rppd w=4u l=2.82u
XRREP9d RT9_3 RT9 VSSA rppd w=4u l=2.82u
XRREP10a RT9 RT10_1 VSSA rppd w=4u l=2.95u
XRREP10b RT10_1 RT10_2 VSSA rppd w=4u l=2.95u
XRREP10c RT10_2 RT10_3 VSSA rppd w=4u l=2.95u
XRREP10d RT10_3 RT10 VSSA rppd w=4u l=2.95u
XRREP11a RT10 RT11_1 VSSA rppd w=4u l=3.08u
XRREP11b RT11_1 RT11_2 VSSA rppd w=4u l=3.08u
XRREP11c RT11_2 RT11_3 VSSA rppd w=4u l=3.08u
XRREP11d RT11_3 RT11 VSSA rppd w=4u l=3.08u
XRREP12a RT11 RT12_1 VSSA rppd w=4u l=3.21u
XRREP12b RT12_1 RT12_2 VSSA rppd w=4u l=3.21u
XRREP12c RT12_2 RT12_3 VSSA rppd w=4u l=3.21u
XRREP12d RT12_3 RT12 VSSA rppd w=4u l=3.21u
XRREP13a RT12 RT13_1 VSSA rppd w=4u l=3.35u
XRREP13b RT13_1 RT13_2 VSSA rppd w=4u l=3.35u
XRREP13c RT13_2 RT13_3 VSSA rppd w=4u l=3.35u
XRREP13d RT13_3 RT13 VSSA rppd w=4u l=3.35u
XRREP14a RT13 RT14_1 VSSA rppd w=4u l=3.5u
XRREP14b RT14_1 RT14_2 VSSA rppd w=4u l=3.5u
XRREP14c RT14_2 RT14_3 VSSA rppd w=4u l=3.5u
XRREP14d RT14_3 RT14 VSSA rppd w=4u l=3.5u
XRREP15a RT14 RT15_1 VSSA rppd w=4u l=3.65u
XRREP15b RT15_1 RT15_2 VSSA rppd w=4u l=3.65u
XRREP15c RT15_2 RT15_3 VSSA rppd w=4u l=3.65u
XRREP15d RT15_3 RT15 VSSA rppd w=4u l=3.65u
XSREP0 RT0 SEL0 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4  ; same Ron / R as the first cut
XSREP1 RT1 SEL1 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP2 RT2 SEL2 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP3 RT3 SEL3 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP4 RT4 SEL4 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP5 RT5 SEL5 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP6 RT6 SEL6 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP7 RT7 SEL7 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP8 RT8 SEL8 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP9 RT9 SEL9 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP10 RT10 SEL10 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP11 RT11 SEL11 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP12 RT12 SEL12 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP13 RT13 SEL13 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP14 RT14 SEL14 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4
XSREP15 RT15 SEL15 REPB VSSA sg13_hv_nmos w=40u l=0.5u ng=4

* VCMI replica, a quarter of one quad side
XRVC0a CR VT0_1 VSSA rppd w=4u l=56.08u  ; as Rrep
XRVC0b VT0_1 VT0_2 VSSA rppd w=4u l=56.08u
XRVC0c VT0_2 VT0_3 VSSA rppd w=4u l=56.08u
XRVC0d VT0_3 VT0 VSSA rppd w=4u l=56.08u
XRVC1a VT0 VT1_1 VSSA rppd w=4u l=1.99u
XRVC1b VT1_1 VT1_2 VSSA rppd w=4u l=1.99u
XRVC1c VT1_2 VT1_3 VSSA rppd w=4u l=1.99u
XRVC1d VT1_3 VT1 VSSA rppd w=4u l=1.99u
XRVC2a VT1 VT2_1 VSSA rppd w=4u l=2.08u
XRVC2b VT2_1 VT2_2 VSSA rppd w=4u l=2.08u
XRVC2c VT2_2 VT2_3 VSSA rppd w=4u l=2.08u
XRVC2d VT2_3 VT2 VSSA rppd w=4u l=2.08u
XRVC3a VT2 VT3_1 VSSA rppd w=4u l=2.18u
XRVC3b VT3_1 VT3_2 VSSA rppd w=4u l=2.18u
XRVC3c VT3_2 VT3_3 VSSA rppd w=4u l=2.18u
XRVC3d VT3_3 VT3 VSSA rppd w=4u l=2.18u
XRVC4a VT3 VT4_1 VSSA rppd w=4u l=2.27u
XRVC4b VT4_1 VT4_2 VSSA rppd w=4u l=2.27u
XRVC4c VT4_2 VT4_3 VSSA rppd w=4u l=2.27u
XRVC4d VT4_3 VT4 VSSA rppd w=4u l=2.27u
XRVC5a VT4 VT5_1 VSSA rppd w=4u l=2.38u
XRVC5b VT5_1 VT5_2 VSSA rppd w=4u l=2.38u
XRVC5c VT5_2 VT5_3 VSSA rppd w=4u l=2.38u
XRVC5d VT5_3 VT5 VSSA rppd w=4u l=2.38u
XRVC6a VT5 VT6_1 VSSA rppd w=4u l=2.48u
XRVC6b VT6_1 VT6_2 VSSA rppd w=4u l=2.48u
XRVC6c VT6_2 VT6_3 VSSA rppd w=4u l=2.48u
XRVC6d VT6_3 VT6 VSSA rppd w=4u l=2.48u
XRVC7a VT6 VT7_1 VSSA rppd w=4u l=2.59u
XRVC7b VT7_1 VT7_2 VSSA rppd w=4u l=2.59u
XRVC7c VT7_2 VT7_3 VSSA rppd w=4u l=2.59u
XRVC7d VT7_3 VT7 VSSA rppd w=4u l=2.59u
XRVC8a VT7 VT8_1 VSSA rppd w=4u l=2.71u
XRVC8b VT8_1 VT8_2 VSSA rppd w=4u l=2.71u
XRVC8c VT8_2 VT8_3 VSSA rppd w=4u l=2.71u
XRVC8d VT8_3 VT8 VSSA rppd w=4u l=2.71u
XRVC9a VT8 VT9_1 VSSA rppd w=4u l=2.82u
XRVC9b VT9_1 VT9_2 VSSA rppd w=4u l=2.82u
XRVC9c VT9_2 VT9_3 VSSA rppd w=4u l=2.82u
XRVC9d VT9_3 VT9 VSSA rppd w=4u l=2.82u
XRVC10a VT9 VT10_1 VSSA rppd w=4u l=2.95u
XRVC10b VT10_1 VT10_2 VSSA rppd w=4u l=2.95u
XRVC10c VT10_2 VT10_3 VSSA rppd w=4u l=2.95u
XRVC10d VT10_3 VT10 VSSA rppd w=4u l=2.95u
XRVC11a VT10 VT11_1 VSSA rppd w=4u l=3.08u
XRVC11b VT11_1 VT11_2 VSSA rppd w=4u l=3.08u
XRVC11c VT11_2 VT11_3 VSSA rppd w=4u l=3.08u
XRVC11d VT11_3 VT11 VSSA rppd w=4u l=3.08u
XRVC12a VT11 VT12_1 VSSA rppd w=4u l=3.21u
XRVC12b VT12_1 VT12_2 VSSA rppd w=4u l=3.21u
XRVC12c VT12_2 VT12_3 VSSA rppd w=4u l=3.21u
XRVC12d VT12_3 VT12 VSSA rppd w=4u l=3.21u
XRVC13a VT12 VT13_1 VSSA rppd w=4u l=3.35u
XRVC13b VT13_1 VT13_2 VSSA rppd w=4u l=3.35u
XRVC13c VT13_2 VT13_3 VSSA rppd w=4u l=3.35u
XRVC13d VT13_3 VT13 VSSA rppd w=4u l=3.35u
XRVC14a VT13 VT14_1 VSSA rppd w=4u l=3.5u
XRVC14b VT14_1 VT14_2 VSSA rppd w=4u l=3.5u
XRVC14c VT14_2 VT14_3 VSSA rppd w=4u l=3.5u
XRVC14d VT14_3 VT14 VSSA rppd w=4u l=3.5u
XRVC15a VT14 VT15_1 VSSA rppd w=4u l=3.65u
XRVC15b VT15_1 VT15_2 VSSA rppd w=4u l=3.65u
XRVC15c VT15_2 VT15_3 VSSA rppd w=4u l=3.65u
XRVC15d VT15_3 VT15 VSSA rppd w=4u l=3.65u
XSVC0 VT0 SELB0 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8  ; quarter of the R1 switch: same Ron / R
XSVC1 VT1 SELB1 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC2 VT2 SELB2 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC3 VT3 SELB3 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC4 VT4 SELB4 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC5 VT5 SELB5 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC6 VT6 SELB6 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC7 VT7 SELB7 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC8 VT8 SELB8 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC9 VT9 SELB9 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC10 VT10 SELB10 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC11 VT11 SELB11 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC12 VT12 SELB12 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC13 VT13 SELB13 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC14 VT14 SELB14 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XSVC15 VT15 SELB15 VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=8
XP3R AR AR CR CR sg13_hv_pmos w=60u l=1u ng=4  ; quarter of P3 at 30 uA, same finger
XP1R VCMI VCMI AR AR sg13_hv_pmos w=60u l=1u ng=4  ; quarter of P1

* degenerated output loads
XML1 OUTP X SP VSSA sg13_hv_nmos w=16u l=2u ng=2  ; 40 uA = I_q - I_T1/2
XML2 OUTN X SN VSSA sg13_hv_nmos w=16u l=2u ng=2
XRL1 SP VSSA VSSA rppd w=4u l=70u  ; 4.5 kOhm, 0.18 V: load noise and mismatch divided by 1 + gm Rs
XRL2 SN VSSA VSSA rppd w=4u l=70u

* CMFB1 bias
XMB0 VPB IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit, 5 uA
XMPD VPB VPB VDDA VDDA sg13_hv_pmos w=4u l=4u
XMTA1 TA VPB VDDA VDDA sg13_hv_pmos w=4u l=4u  ; two units per tail, 10 uA
XMTA2 TA VPB VDDA VDDA sg13_hv_pmos w=4u l=4u
XMTB1 TB VPB VDDA VDDA sg13_hv_pmos w=4u l=4u
XMTB2 TB VPB VDDA VDDA sg13_hv_pmos w=4u l=4u

* CMFB1 sense pairs
* SENP and SENN are tied to OUTP and OUTN outside the cell, where the stability bench opens the loop.
XRA1 TA SA1 VSSA rppd w=1u l=230u  ; 60 kOhm: linear over the output swing
XRA2 TA SA2 VSSA rppd w=1u l=230u
XRB1 TB SB1 VSSA rppd w=1u l=230u
XRB2 TB SB2 VSSA rppd w=1u l=230u
XMA1 Y SENP SA1 TA sg13_hv_pmos w=4u l=1u
XMA2 X VCM1 SA2 TA sg13_hv_pmos w=4u l=1u
XMB1 Y SENN SB1 TB sg13_hv_pmos w=4u l=1u
XMB2 X VCM1 SB2 TB sg13_hv_pmos w=4u l=1u

* CMFB1 mirror
XMNY Y Y VSSA VSSA sg13_hv_nmos w=4u l=2u
XMNX X Y VSSA VSSA sg13_hv_nmos w=4u l=2u

* CM loop compensation
XCCP X ZP cap_cmim w=13u l=13u  ; Miller over the loads
XCCN X ZN cap_cmim w=13u l=13u
XRCP ZP OUTP VSSA rppd w=2u l=65u  ; 8.5 kOhm, about 1/gm of a degenerated load: no RHP zero
XRCN ZN OUTN VSSA rppd w=2u l=65u
.ends int1_core
