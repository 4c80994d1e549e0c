* trim_ls: VDDD-to-VDDA level shifters, ratioed one-hot decoder and code-change pulse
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

* One ratioed NOR4 per line: SEL high for the applied code, pulled down on every other line by any bit that
* differs from its code, and SELB from an inverter. No series stack, so every decoder node has a DC path. The
* inverter makes the break slower than the make: a deselected line's SELB rises through a weak PMOS into about
* 3.3 pF of tap-switch gates, while the selected SEL reaches the inverter threshold within about 0.1 us.
* Every unselected line draws its load current.
XA0 SEL0 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u  ; about 1 uA: 15 lines draw it
XA0A SEL0 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; SEL low at a few mV
XA0B SEL0 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA0C SEL0 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA0D SEL0 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI0P SELB0 SEL0 VDDA VDDA sg13_hv_pmos w=0.5u l=2u  ; weak: break in 0.3 to 0.7 us
XI0N SELB0 SEL0 VSSA VSSA sg13_hv_nmos w=4u l=0.45u  ; strong: make within ns of the threshold

XA1 SEL1 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA1A SEL1 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA1B SEL1 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA1C SEL1 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA1D SEL1 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI1P SELB1 SEL1 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI1N SELB1 SEL1 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA2 SEL2 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA2A SEL2 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA2B SEL2 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA2C SEL2 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA2D SEL2 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI2P SELB2 SEL2 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI2N SELB2 SEL2 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA3 SEL3 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA3A SEL3 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA3B SEL3 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA3C SEL3 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA3D SEL3 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI3P SELB3 SEL3 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI3N SELB3 SEL3 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA4 SEL4 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA4A SEL4 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA4B SEL4 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA4C SEL4 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA4D SEL4 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI4P SELB4 SEL4 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI4N SELB4 SEL4 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA5 SEL5 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA5A SEL5 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA5B SEL5 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA5C SEL5 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA5D SEL5 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI5P SELB5 SEL5 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI5N SELB5 SEL5 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA6 SEL6 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA6A SEL6 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA6B SEL6 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA6C SEL6 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA6D SEL6 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI6P SELB6 SEL6 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI6N SELB6 SEL6 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA7 SEL7 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA7A SEL7 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA7B SEL7 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA7C SEL7 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA7D SEL7 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI7P SELB7 SEL7 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI7N SELB7 SEL7 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA8 SEL8 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA8A SEL8 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA8B SEL8 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA8C SEL8 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA8D SEL8 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI8P SELB8 SEL8 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI8N SELB8 SEL8 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA9 SEL9 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA9A SEL9 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA9B SEL9 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA9C SEL9 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA9D SEL9 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI9P SELB9 SEL9 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI9N SELB9 SEL9 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA10 SEL10 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA10A SEL10 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA10B SEL10 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA10C SEL10 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA10D SEL10 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI10P SELB10 SEL10 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI10N SELB10 SEL10 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA11 SEL11 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA11A SEL11 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA11B SEL11 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA11C SEL11 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA11D SEL11 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI11P SELB11 SEL11 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI11N SELB11 SEL11 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA12 SEL12 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA12A SEL12 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA12B SEL12 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA12C SEL12 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA12D SEL12 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI12P SELB12 SEL12 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI12N SELB12 SEL12 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA13 SEL13 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA13A SEL13 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA13B SEL13 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA13C SEL13 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA13D SEL13 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI13P SELB13 SEL13 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI13N SELB13 SEL13 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA14 SEL14 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA14A SEL14 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA14B SEL14 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA14C SEL14 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA14D SEL14 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI14P SELB14 SEL14 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI14N SELB14 SEL14 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

XA15 SEL15 VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u
XA15A SEL15 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA15B SEL15 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA15C SEL15 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XA15D SEL15 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XI15P SELB15 SEL15 VDDA VDDA sg13_hv_pmos w=0.5u l=2u
XI15N SELB15 SEL15 VSSA VSSA sg13_hv_nmos w=4u l=0.45u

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
