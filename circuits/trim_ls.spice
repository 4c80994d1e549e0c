* trim_ls: VDDD-to-VDDA level shifters, one-hot tree decoder and code-change pulse
.subckt trim_ls VDDA VDDD VSSA T0 T1 T2 T3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 IBN CHG
* IBN is kept in the port list for the top level but is not used: the code-change timer is an RC.

* Level shifters. XB is pulled low by the pin's NMOS when T is high. X is pulled low by an NMOS with its gate
* on VDDD and its source on the pin, so it conducts when T is low and no VDDD inverter is needed. The pin
* driver sinks only the flip current of the weak PMOS. With VDDD at 0 V both NMOS are off and FORCE decides.
XLN0 XB0 T0 NL0 VSSA sg13_hv_nmos w=20u l=0.45u  ; twice W: in series with XLV
XLV0 NL0 VDDD VSSA VSSA sg13_hv_nmos w=20u l=0.45u  ; off without VDDD: a pin driven high then cannot fight FORCE
XLT0 X0 VDDD T0 VSSA sg13_hv_nmos w=10u l=0.45u  ; the drive of XLN0 and XLV0 in series
XLP0 XB0 X0 VDDA VDDA sg13_hv_pmos w=0.5u l=2u  ; holds X against the 1.5 MOhm timer load (Ron about 100 kOhm)
XLPB0 X0 XB0 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLN1 XB1 T1 NL1 VSSA sg13_hv_nmos w=20u l=0.45u
XLV1 NL1 VDDD VSSA VSSA sg13_hv_nmos w=20u l=0.45u
XLT1 X1 VDDD T1 VSSA sg13_hv_nmos w=10u l=0.45u
XLP1 XB1 X1 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLPB1 X1 XB1 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLN2 XB2 T2 NL2 VSSA sg13_hv_nmos w=20u l=0.45u
XLV2 NL2 VDDD VSSA VSSA sg13_hv_nmos w=20u l=0.45u
XLT2 X2 VDDD T2 VSSA sg13_hv_nmos w=10u l=0.45u
XLP2 XB2 X2 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLPB2 X2 XB2 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLN3 XB3 T3 NL3 VSSA sg13_hv_nmos w=20u l=0.45u
XLV3 NL3 VDDD VSSA VSSA sg13_hv_nmos w=20u l=0.45u
XLT3 X3 VDDD T3 VSSA sg13_hv_nmos w=10u l=0.45u
XLP3 XB3 X3 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLPB3 X3 XB3 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
* bit lines run the length of the decoder
CWX0 X0 VSSA 10f
CWXB0 XB0 VSSA 10f
CWX1 X1 VSSA 10f
CWXB1 XB1 VSSA 10f
CWX2 X2 VSSA 10f
CWXB2 XB2 VSSA 10f
CWX3 X3 VSSA 10f
CWXB3 XB3 VSSA 10f

* VDDD detector and code-8 default
XDN FORCE VDDD VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; on from about 0.8 V of VDDD at -40 C
XDP FORCE VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u  ; about 1 uA while VDDD is present
XF0 X0 FORCE VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; 4x the shifter PMOS
XF1 X1 FORCE VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XF2 X2 FORCE VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XF3 XB3 FORCE VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; bit 3 defaults high
CWF FORCE VSSA 2f

* Decoder: a tree of NMOS from VSSA, one level a bit (bit 3 at the root), pulls the applied code's SELB low;
* every other SELB is held high by its own weak PMOS, and SEL is SELB inverted. 30 tree devices and two a line
* (78 MOS) in place of a ratioed NOR4 and an inverter a line (112): the decoder was about a third of a loop
* cycle's solver time (design notes, revision 8). At every level one of the two gates is on, so every tree
* node reaches a held SELB through an on device and has a DC path. The make is fast (SELB falls through the
* tree, SEL rises through a strong PMOS) and the break slow (a deselected SELB rises through its weak PMOS
* into about 3.3 pF of tap-switch gates), so a code change makes the new tap before it breaks the old one.
* Only the selected line draws its pull-up current, through the tree.
XT3_0 A0 XB3 VSSA VSSA sg13_hv_nmos w=4u l=0.45u  ; 4 in series: the selected line within 40 mV of VSSA against its pull-up
XT3_1 A1 X3 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XT2_0 B0 XB2 A0 VSSA sg13_hv_nmos w=4u l=0.45u
XT2_1 B1 X2 A0 VSSA sg13_hv_nmos w=4u l=0.45u
XT2_2 B2 XB2 A1 VSSA sg13_hv_nmos w=4u l=0.45u
XT2_3 B3 X2 A1 VSSA sg13_hv_nmos w=4u l=0.45u
XT1_0 C0 XB1 B0 VSSA sg13_hv_nmos w=4u l=0.45u
XT1_1 C1 X1 B0 VSSA sg13_hv_nmos w=4u l=0.45u
XT1_2 C2 XB1 B1 VSSA sg13_hv_nmos w=4u l=0.45u
XT1_3 C3 X1 B1 VSSA sg13_hv_nmos w=4u l=0.45u
XT1_4 C4 XB1 B2 VSSA sg13_hv_nmos w=4u l=0.45u
XT1_5 C5 X1 B2 VSSA sg13_hv_nmos w=4u l=0.45u
XT1_6 C6 XB1 B3 VSSA sg13_hv_nmos w=4u l=0.45u
XT1_7 C7 X1 B3 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_0 SELB0 XB0 C0 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_1 SELB1 X0 C0 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_2 SELB2 XB0 C1 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_3 SELB3 X0 C1 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_4 SELB4 XB0 C2 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_5 SELB5 X0 C2 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_6 SELB6 XB0 C3 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_7 SELB7 X0 C3 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_8 SELB8 XB0 C4 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_9 SELB9 X0 C4 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_10 SELB10 XB0 C5 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_11 SELB11 X0 C5 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_12 SELB12 XB0 C6 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_13 SELB13 X0 C6 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_14 SELB14 XB0 C7 VSSA sg13_hv_nmos w=4u l=0.45u
XT0_15 SELB15 X0 C7 VSSA sg13_hv_nmos w=4u l=0.45u
* tree wires, about 5 fF each: the tree spans the sixteen lines
CWA0 A0 VSSA 5f
CWA1 A1 VSSA 5f
CWB0 B0 VSSA 5f
CWB1 B1 VSSA 5f
CWB2 B2 VSSA 5f
CWB3 B3 VSSA 5f
CWC0 C0 VSSA 5f
CWC1 C1 VSSA 5f
CWC2 C2 VSSA 5f
CWC3 C3 VSSA 5f
CWC4 C4 VSSA 5f
CWC5 C5 VSSA 5f
CWC6 C6 VSSA 5f
CWC7 C7 VSSA 5f

XU0 SELB0 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u  ; weak: break in 0.3 to 0.7 us; tens of uA on the selected line only
XI0P SEL0 SELB0 VDDA VDDA sg13_hv_pmos w=4u l=0.45u  ; strong: SEL's make follows SELB's within ns
XI0N SEL0 SELB0 VSSA VSSA sg13_hv_nmos w=0.5u l=2u  ; weak: SEL's break follows SELB's
XU1 SELB1 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI1P SEL1 SELB1 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI1N SEL1 SELB1 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU2 SELB2 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI2P SEL2 SELB2 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI2N SEL2 SELB2 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU3 SELB3 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI3P SEL3 SELB3 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI3N SEL3 SELB3 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU4 SELB4 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI4P SEL4 SELB4 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI4N SEL4 SELB4 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU5 SELB5 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI5P SEL5 SELB5 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI5N SEL5 SELB5 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU6 SELB6 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI6P SEL6 SELB6 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI6N SEL6 SELB6 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU7 SELB7 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI7P SEL7 SELB7 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI7N SEL7 SELB7 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU8 SELB8 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI8P SEL8 SELB8 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI8N SEL8 SELB8 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU9 SELB9 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI9P SEL9 SELB9 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI9N SEL9 SELB9 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU10 SELB10 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI10P SEL10 SELB10 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI10N SEL10 SELB10 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU11 SELB11 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI11P SEL11 SELB11 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI11N SEL11 SELB11 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU12 SELB12 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI12P SEL12 SELB12 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI12N SEL12 SELB12 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU13 SELB13 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI13P SEL13 SELB13 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI13N SEL13 SELB13 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU14 SELB14 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI14P SEL14 SELB14 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI14N SEL14 SELB14 VSSA VSSA sg13_hv_nmos w=0.5u l=2u
XU15 SELB15 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI15P SEL15 SELB15 VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XI15N SEL15 SELB15 VSSA VSSA sg13_hv_nmos w=0.5u l=2u

* Code-change timer. DXk and DXBk are X and XB through an RC of about 3.3 us. A bit that has just fallen has
* XB high with DX still high; one that has just risen has X high with DXB still high. Either pair pulls CHGB low
* until its RC node decays to the NMOS threshold: about 1.6 RC, 5 to 7 us over the corners. The RC-gated
* device sits at VSSA so that its threshold has no body effect.
XRX0 X0 DX0 VSSA rppd w=0.5u l=2900u  ; 1.5 MOhm: 2.2 uA at most from the shifter
XRXB0 XB0 DXB0 VSSA rppd w=0.5u l=2900u
XCX0 DX0 VSSA cap_cmim w=38u l=38u  ; 2.2 pF
XCXB0 DXB0 VSSA cap_cmim w=38u l=38u
XPX0 DX0 XB0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; from VDDA, not X: DX rises with X at once and falls through the RC,
XPXB0 DXB0 X0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; a bit toggled back still gets a whole pulse
XTF0 CHGB XB0 TF0 VSSA sg13_hv_nmos w=2u l=0.45u
XTFD0 TF0 DX0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XTR0 CHGB X0 TR0 VSSA sg13_hv_nmos w=2u l=0.45u
XTRD0 TR0 DXB0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

XRX1 X1 DX1 VSSA rppd w=0.5u l=2900u
XRXB1 XB1 DXB1 VSSA rppd w=0.5u l=2900u
XCX1 DX1 VSSA cap_cmim w=38u l=38u
XCXB1 DXB1 VSSA cap_cmim w=38u l=38u
XPX1 DX1 XB1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XPXB1 DXB1 X1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XTF1 CHGB XB1 TF1 VSSA sg13_hv_nmos w=2u l=0.45u
XTFD1 TF1 DX1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XTR1 CHGB X1 TR1 VSSA sg13_hv_nmos w=2u l=0.45u
XTRD1 TR1 DXB1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

XRX2 X2 DX2 VSSA rppd w=0.5u l=2900u
XRXB2 XB2 DXB2 VSSA rppd w=0.5u l=2900u
XCX2 DX2 VSSA cap_cmim w=38u l=38u
XCXB2 DXB2 VSSA cap_cmim w=38u l=38u
XPX2 DX2 XB2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XPXB2 DXB2 X2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XTF2 CHGB XB2 TF2 VSSA sg13_hv_nmos w=2u l=0.45u
XTFD2 TF2 DX2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XTR2 CHGB X2 TR2 VSSA sg13_hv_nmos w=2u l=0.45u
XTRD2 TR2 DXB2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

XRX3 X3 DX3 VSSA rppd w=0.5u l=2900u
XRXB3 XB3 DXB3 VSSA rppd w=0.5u l=2900u
XCX3 DX3 VSSA cap_cmim w=38u l=38u
XCXB3 DXB3 VSSA cap_cmim w=38u l=38u
XPX3 DX3 XB3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XPXB3 DXB3 X3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XTF3 CHGB XB3 TF3 VSSA sg13_hv_nmos w=2u l=0.45u
XTFD3 TF3 DX3 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XTR3 CHGB X3 TR3 VSSA sg13_hv_nmos w=2u l=0.45u
XTRD3 TR3 DXB3 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

* CHG output with hysteresis. While CHG is low XH adds to the weak load, so a new change must sink both, and
* the end of a pulse needs only the load: CHGB snaps back once the last pair lets go.
XH0 CHGB VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u  ; about 1 uA, drawn only during a pulse
XH CHGB CHG VDDA VDDA sg13_hv_pmos w=0.5u l=2u  ; about 20x the load
XCP CHG CHGB VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XCN CHG CHGB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
CWCHGB CHGB VSSA 5f
CWCHG CHG VSSA 5f
.ends trim_ls
