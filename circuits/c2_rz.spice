* C2 = 1.90 pF floating (two anti-parallel halves) with the loop-delay zero Rz split around it. Each half is a
* ladder on the trim code, a fixed share of R2's taps (4.10 kOhm at code 8), so Rz Gm2 = 0.80 at every code.
.subckt c2_rz P N VSSA
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15

* C2
XC2a ZP ZN cap_cmim w=24.2u l=24.2u  ; 1.90 pF with the tap switches on both plates
XC2b ZN ZP cap_cmim w=24.2u l=24.2u

* Rz ladder, P side (w=2u as R2's segments, so the ratio holds over the passives' corners)
XRzp_0 P LZP0 VSSA rppd w=2u l=22.059u  ; 2870 Ohm: tap 0 at 3.00 kOhm with the switch (0.13 kOhm at tt)
XRzp_1 LZP0 LZP1 VSSA rppd w=2u l=0.659u  ; 120 Ohm, tap 1 at 3.12 kOhm with the switch
XRzp_2 LZP1 LZP2 VSSA rppd w=2u l=0.698u
XRzp_3 LZP2 LZP3 VSSA rppd w=2u l=0.736u
XRzp_4 LZP3 LZP4 VSSA rppd w=2u l=0.778u
XRzp_5 LZP4 LZP5 VSSA rppd w=2u l=0.819u
XRzp_6 LZP5 LZP6 VSSA rppd w=2u l=0.864u
XRzp_7 LZP6 LZP7 VSSA rppd w=2u l=0.908u
XRzp_8 LZP7 LZP8 VSSA rppd w=2u l=0.953u  ; 157 Ohm, tap 8 at 4.10 kOhm with the switch
XRzp_9 LZP8 LZP9 VSSA rppd w=2u l=1.004u
XRzp_10 LZP9 LZP10 VSSA rppd w=2u l=1.055u
XRzp_11 LZP10 LZP11 VSSA rppd w=2u l=1.106u
XRzp_12 LZP11 LZP12 VSSA rppd w=2u l=1.164u
XRzp_13 LZP12 LZP13 VSSA rppd w=2u l=1.221u
XRzp_14 LZP13 LZP14 VSSA rppd w=2u l=1.279u
XRzp_15 LZP14 LZP15 VSSA rppd w=2u l=1.342u  ; 207 Ohm, tap 15 at 5.39 kOhm with the switch

* tap switches, P side
XSzp_0 LZP0 SEL0 ZP VSSA sg13_hv_nmos w=10u l=0.45u  ; 0.1 to 0.25 kOhm over the corners; the common side is on C2's plate, behind Rz, not on v2
XSzp_1 LZP1 SEL1 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_2 LZP2 SEL2 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_3 LZP3 SEL3 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_4 LZP4 SEL4 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_5 LZP5 SEL5 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_6 LZP6 SEL6 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_7 LZP7 SEL7 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_8 LZP8 SEL8 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_9 LZP9 SEL9 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_10 LZP10 SEL10 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_11 LZP11 SEL11 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_12 LZP12 SEL12 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_13 LZP13 SEL13 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_14 LZP14 SEL14 ZP VSSA sg13_hv_nmos w=10u l=0.45u
XSzp_15 LZP15 SEL15 ZP VSSA sg13_hv_nmos w=10u l=0.45u

* Rz ladder, N side (w=2u as R2's segments, so the ratio holds over the passives' corners)
XRzn_0 N LZN0 VSSA rppd w=2u l=22.059u
XRzn_1 LZN0 LZN1 VSSA rppd w=2u l=0.659u
XRzn_2 LZN1 LZN2 VSSA rppd w=2u l=0.698u
XRzn_3 LZN2 LZN3 VSSA rppd w=2u l=0.736u
XRzn_4 LZN3 LZN4 VSSA rppd w=2u l=0.778u
XRzn_5 LZN4 LZN5 VSSA rppd w=2u l=0.819u
XRzn_6 LZN5 LZN6 VSSA rppd w=2u l=0.864u
XRzn_7 LZN6 LZN7 VSSA rppd w=2u l=0.908u
XRzn_8 LZN7 LZN8 VSSA rppd w=2u l=0.953u
XRzn_9 LZN8 LZN9 VSSA rppd w=2u l=1.004u
XRzn_10 LZN9 LZN10 VSSA rppd w=2u l=1.055u
XRzn_11 LZN10 LZN11 VSSA rppd w=2u l=1.106u
XRzn_12 LZN11 LZN12 VSSA rppd w=2u l=1.164u
XRzn_13 LZN12 LZN13 VSSA rppd w=2u l=1.221u
XRzn_14 LZN13 LZN14 VSSA rppd w=2u l=1.279u
XRzn_15 LZN14 LZN15 VSSA rppd w=2u l=1.342u

* tap switches, N side
XSzn_0 LZN0 SEL0 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_1 LZN1 SEL1 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_2 LZN2 SEL2 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_3 LZN3 SEL3 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_4 LZN4 SEL4 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_5 LZN5 SEL5 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_6 LZN6 SEL6 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_7 LZN7 SEL7 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_8 LZN8 SEL8 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_9 LZN9 SEL9 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_10 LZN10 SEL10 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_11 LZN11 SEL11 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_12 LZN12 SEL12 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_13 LZN13 SEL13 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_14 LZN14 SEL14 ZN VSSA sg13_hv_nmos w=10u l=0.45u
XSzn_15 LZN15 SEL15 ZN VSSA sg13_hv_nmos w=10u l=0.45u
.ends c2_rz
