* trim_ls: VDDD-to-VDDA level shifters, ratioed one-hot decoder and code-change pulse
.subckt trim_ls VDDA VDDD VSSA T0 T1 T2 T3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 IBN CHG
* IBN is kept in the port list for the top level but is not used: the code-change timer is an RC.

* Level shifters. XB is pulled low by the pin's NMOS when T is high. X is pulled low by an NMOS with its gate
* on VDDD and its source on the pin, so it conducts when T is low and no VDDD inverter is needed. The pin
* driver sinks only the flip current of the weak PMOS. With VDDD at 0 V both NMOS are off and FORCE decides.
XLN0 XB0 T0 VSSA VSSA sg13_hv_nmos w=10u l=0.45u  ; 216 uA at 1.08 V (ss_hot), about 12x the PMOS
XLT0 X0 VDDD T0 VSSA sg13_hv_nmos w=10u l=0.45u  ; as XLN0
XLP0 XB0 X0 VDDA VDDA sg13_hv_pmos w=0.5u l=2u  ; holds X against the 1.5 MOhm timer load (Ron about 100 kOhm)
XLPB0 X0 XB0 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLN1 XB1 T1 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XLT1 X1 VDDD T1 VSSA sg13_hv_nmos w=10u l=0.45u
XLP1 XB1 X1 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLPB1 X1 XB1 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLN2 XB2 T2 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XLT2 X2 VDDD T2 VSSA sg13_hv_nmos w=10u l=0.45u
XLP2 XB2 X2 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLPB2 X2 XB2 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XLN3 XB3 T3 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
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

* One ratioed NAND4 per line: SELB low for the applied code, SEL from an inverter. Only the selected line draws
* its load current. The load sets the deselect edge into about 3.3 pF of tap-switch gates.
XA0 SELB0 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u  ; 7 to 19 uA over the corners, 90 % in 0.75 to 1.4 us
XA0A SELB0 XB3 NA0A VSSA sg13_hv_nmos w=4u l=0.45u  ; SELB low at 13 to 19 mV
XA0B NA0A XB2 NA0B VSSA sg13_hv_nmos w=4u l=0.45u
XA0C NA0B XB1 NA0C VSSA sg13_hv_nmos w=4u l=0.45u
XA0D NA0C XB0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI0P SEL0 SELB0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI0N SEL0 SELB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA1 SELB1 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA1A SELB1 XB3 NA1A VSSA sg13_hv_nmos w=4u l=0.45u
XA1B NA1A XB2 NA1B VSSA sg13_hv_nmos w=4u l=0.45u
XA1C NA1B XB1 NA1C VSSA sg13_hv_nmos w=4u l=0.45u
XA1D NA1C X0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI1P SEL1 SELB1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI1N SEL1 SELB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA2 SELB2 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA2A SELB2 XB3 NA2A VSSA sg13_hv_nmos w=4u l=0.45u
XA2B NA2A XB2 NA2B VSSA sg13_hv_nmos w=4u l=0.45u
XA2C NA2B X1 NA2C VSSA sg13_hv_nmos w=4u l=0.45u
XA2D NA2C XB0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI2P SEL2 SELB2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI2N SEL2 SELB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA3 SELB3 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA3A SELB3 XB3 NA3A VSSA sg13_hv_nmos w=4u l=0.45u
XA3B NA3A XB2 NA3B VSSA sg13_hv_nmos w=4u l=0.45u
XA3C NA3B X1 NA3C VSSA sg13_hv_nmos w=4u l=0.45u
XA3D NA3C X0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI3P SEL3 SELB3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI3N SEL3 SELB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA4 SELB4 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA4A SELB4 XB3 NA4A VSSA sg13_hv_nmos w=4u l=0.45u
XA4B NA4A X2 NA4B VSSA sg13_hv_nmos w=4u l=0.45u
XA4C NA4B XB1 NA4C VSSA sg13_hv_nmos w=4u l=0.45u
XA4D NA4C XB0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI4P SEL4 SELB4 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI4N SEL4 SELB4 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA5 SELB5 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA5A SELB5 XB3 NA5A VSSA sg13_hv_nmos w=4u l=0.45u
XA5B NA5A X2 NA5B VSSA sg13_hv_nmos w=4u l=0.45u
XA5C NA5B XB1 NA5C VSSA sg13_hv_nmos w=4u l=0.45u
XA5D NA5C X0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI5P SEL5 SELB5 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI5N SEL5 SELB5 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA6 SELB6 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA6A SELB6 XB3 NA6A VSSA sg13_hv_nmos w=4u l=0.45u
XA6B NA6A X2 NA6B VSSA sg13_hv_nmos w=4u l=0.45u
XA6C NA6B X1 NA6C VSSA sg13_hv_nmos w=4u l=0.45u
XA6D NA6C XB0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI6P SEL6 SELB6 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI6N SEL6 SELB6 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA7 SELB7 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA7A SELB7 XB3 NA7A VSSA sg13_hv_nmos w=4u l=0.45u
XA7B NA7A X2 NA7B VSSA sg13_hv_nmos w=4u l=0.45u
XA7C NA7B X1 NA7C VSSA sg13_hv_nmos w=4u l=0.45u
XA7D NA7C X0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI7P SEL7 SELB7 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI7N SEL7 SELB7 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA8 SELB8 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA8A SELB8 X3 NA8A VSSA sg13_hv_nmos w=4u l=0.45u
XA8B NA8A XB2 NA8B VSSA sg13_hv_nmos w=4u l=0.45u
XA8C NA8B XB1 NA8C VSSA sg13_hv_nmos w=4u l=0.45u
XA8D NA8C XB0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI8P SEL8 SELB8 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI8N SEL8 SELB8 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA9 SELB9 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA9A SELB9 X3 NA9A VSSA sg13_hv_nmos w=4u l=0.45u
XA9B NA9A XB2 NA9B VSSA sg13_hv_nmos w=4u l=0.45u
XA9C NA9B XB1 NA9C VSSA sg13_hv_nmos w=4u l=0.45u
XA9D NA9C X0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI9P SEL9 SELB9 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI9N SEL9 SELB9 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA10 SELB10 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA10A SELB10 X3 NA10A VSSA sg13_hv_nmos w=4u l=0.45u
XA10B NA10A XB2 NA10B VSSA sg13_hv_nmos w=4u l=0.45u
XA10C NA10B X1 NA10C VSSA sg13_hv_nmos w=4u l=0.45u
XA10D NA10C XB0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI10P SEL10 SELB10 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI10N SEL10 SELB10 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA11 SELB11 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA11A SELB11 X3 NA11A VSSA sg13_hv_nmos w=4u l=0.45u
XA11B NA11A XB2 NA11B VSSA sg13_hv_nmos w=4u l=0.45u
XA11C NA11B X1 NA11C VSSA sg13_hv_nmos w=4u l=0.45u
XA11D NA11C X0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI11P SEL11 SELB11 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI11N SEL11 SELB11 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA12 SELB12 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA12A SELB12 X3 NA12A VSSA sg13_hv_nmos w=4u l=0.45u
XA12B NA12A X2 NA12B VSSA sg13_hv_nmos w=4u l=0.45u
XA12C NA12B XB1 NA12C VSSA sg13_hv_nmos w=4u l=0.45u
XA12D NA12C XB0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI12P SEL12 SELB12 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI12N SEL12 SELB12 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA13 SELB13 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA13A SELB13 X3 NA13A VSSA sg13_hv_nmos w=4u l=0.45u
XA13B NA13A X2 NA13B VSSA sg13_hv_nmos w=4u l=0.45u
XA13C NA13B XB1 NA13C VSSA sg13_hv_nmos w=4u l=0.45u
XA13D NA13C X0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI13P SEL13 SELB13 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI13N SEL13 SELB13 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA14 SELB14 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA14A SELB14 X3 NA14A VSSA sg13_hv_nmos w=4u l=0.45u
XA14B NA14A X2 NA14B VSSA sg13_hv_nmos w=4u l=0.45u
XA14C NA14B X1 NA14C VSSA sg13_hv_nmos w=4u l=0.45u
XA14D NA14C XB0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI14P SEL14 SELB14 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI14N SEL14 SELB14 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

XA15 SELB15 VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=4u
XA15A SELB15 X3 NA15A VSSA sg13_hv_nmos w=4u l=0.45u
XA15B NA15A X2 NA15B VSSA sg13_hv_nmos w=4u l=0.45u
XA15C NA15B X1 NA15C VSSA sg13_hv_nmos w=4u l=0.45u
XA15D NA15C X0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XI15P SEL15 SELB15 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XI15N SEL15 SELB15 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* Code-change timer. DXk and DXBk are X and XB through an RC of about 3.3 us. A bit that has just fallen has
* XB high with DX still high; one that has just risen has X high with DXB still high. Either pair pulls CHGB low
* until its RC node decays to the NMOS threshold: about 1.6 RC, 5 to 7 us over the corners. The RC-gated
* device sits at VSSA so that its threshold has no body effect.
XRX0 X0 DX0 VSSA rppd w=0.5u l=2900u  ; 1.5 MOhm: 2.2 uA at most from the shifter
XRXB0 XB0 DXB0 VSSA rppd w=0.5u l=2900u
XCX0 DX0 VSSA cap_cmim w=38u l=38u  ; 2.2 pF
XCXB0 DXB0 VSSA cap_cmim w=38u l=38u
XTF0 CHGB XB0 TF0 VSSA sg13_hv_nmos w=2u l=0.45u
XTFD0 TF0 DX0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XTR0 CHGB X0 TR0 VSSA sg13_hv_nmos w=2u l=0.45u
XTRD0 TR0 DXB0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

XRX1 X1 DX1 VSSA rppd w=0.5u l=2900u
XRXB1 XB1 DXB1 VSSA rppd w=0.5u l=2900u
XCX1 DX1 VSSA cap_cmim w=38u l=38u
XCXB1 DXB1 VSSA cap_cmim w=38u l=38u
XTF1 CHGB XB1 TF1 VSSA sg13_hv_nmos w=2u l=0.45u
XTFD1 TF1 DX1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XTR1 CHGB X1 TR1 VSSA sg13_hv_nmos w=2u l=0.45u
XTRD1 TR1 DXB1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

XRX2 X2 DX2 VSSA rppd w=0.5u l=2900u
XRXB2 XB2 DXB2 VSSA rppd w=0.5u l=2900u
XCX2 DX2 VSSA cap_cmim w=38u l=38u
XCXB2 DXB2 VSSA cap_cmim w=38u l=38u
XTF2 CHGB XB2 TF2 VSSA sg13_hv_nmos w=2u l=0.45u
XTFD2 TF2 DX2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XTR2 CHGB X2 TR2 VSSA sg13_hv_nmos w=2u l=0.45u
XTRD2 TR2 DXB2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

XRX3 X3 DX3 VSSA rppd w=0.5u l=2900u
XRXB3 XB3 DXB3 VSSA rppd w=0.5u l=2900u
XCX3 DX3 VSSA cap_cmim w=38u l=38u
XCXB3 DXB3 VSSA cap_cmim w=38u l=38u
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
