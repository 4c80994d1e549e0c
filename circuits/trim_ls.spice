* trim_ls: four VDDD-to-VDDA level shifters and a predecoded 4-to-16 one-hot decoder (SEL high, SELB low)
.subckt trim_ls VDDA VDDD VSSA T0 T1 T2 T3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 IBN CHG

* level shifter, bit 0
XMIP0 TL0 T0 VDDD VDDD sg13_hv_pmos w=2u l=0.45u  ; input inverter at VDDD gives the complement
XMIN0 TL0 T0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMLN0 XB0 T0 VSSA VSSA sg13_hv_nmos w=10u l=0.45u  ; strong pull-down: flips at 1.08 V and -40 C
XMLNB0 X0 TL0 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XMLP0 XB0 X0 VDDA VDDA sg13_hv_pmos w=0.3u l=4u  ; weak cross-coupled pull-up, about 30x weaker
XMLPB0 X0 XB0 VDDA VDDA sg13_hv_pmos w=0.3u l=4u

* level shifter, bit 1 (sizes as bit 0)
XMIP1 TL1 T1 VDDD VDDD sg13_hv_pmos w=2u l=0.45u
XMIN1 TL1 T1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMLN1 XB1 T1 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XMLNB1 X1 TL1 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XMLP1 XB1 X1 VDDA VDDA sg13_hv_pmos w=0.3u l=4u
XMLPB1 X1 XB1 VDDA VDDA sg13_hv_pmos w=0.3u l=4u

* level shifter, bit 2 (sizes as bit 0)
XMIP2 TL2 T2 VDDD VDDD sg13_hv_pmos w=2u l=0.45u
XMIN2 TL2 T2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMLN2 XB2 T2 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XMLNB2 X2 TL2 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XMLP2 XB2 X2 VDDA VDDA sg13_hv_pmos w=0.3u l=4u
XMLPB2 X2 XB2 VDDA VDDA sg13_hv_pmos w=0.3u l=4u

* level shifter, bit 3 (sizes as bit 0)
XMIP3 TL3 T3 VDDD VDDD sg13_hv_pmos w=2u l=0.45u
XMIN3 TL3 T3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMLN3 XB3 T3 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XMLNB3 X3 TL3 VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XMLP3 XB3 X3 VDDA VDDA sg13_hv_pmos w=0.3u l=4u
XMLPB3 X3 XB3 VDDA VDDA sg13_hv_pmos w=0.3u l=4u

* VDDD detector: with VDDD absent the level shifters would float, so FORCE takes code 8 from VDDA alone
XMDN PRESB VDDD VSSA VSSA sg13_hv_nmos w=2u l=0.45u  ; on from about 0.8 V of VDDD at -40 C
XMDP PRESB VSSA VDDA VDDA sg13_hv_pmos w=0.3u l=20u  ; weak pull-up, about 1 uA: PRESB high only without VDDD
XMF1N PRES PRESB VSSA VSSA sg13_hv_nmos w=1u l=0.45u  ; restores the ratioed level
XMF1P PRES PRESB VDDA VDDA sg13_hv_pmos w=1u l=2u  ; long: low trip point for the ratioed PRESB
XMF2N FORCE PRES VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMF2P FORCE PRES VDDA VDDA sg13_hv_pmos w=2u l=0.45u

* code 8 forced: T3 high, T2..T0 low
XMFB3 XB3 FORCE VSSA VSSA sg13_hv_nmos w=10u l=0.45u  ; as XMLN3: pulls XB3 low
XMFX2 X2 FORCE VSSA VSSA sg13_hv_nmos w=10u l=0.45u  ; as XMLNB2: pulls X2 low
XMFX1 X1 FORCE VSSA VSSA sg13_hv_nmos w=10u l=0.45u
XMFX0 X0 FORCE VSSA VSSA sg13_hv_nmos w=10u l=0.45u

* predecode, bits 0 and 1: PLi high for the pair value i
XMPL0P1 PL0P X0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u  ; series pull-up, static: minimum size
XMPL0P2 PL0 X1 PL0P VDDA sg13_hv_pmos w=2u l=0.45u
XMPL0N1 PL0 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPL0N2 PL0 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPL1P1 PL1P XB0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMPL1P2 PL1 X1 PL1P VDDA sg13_hv_pmos w=2u l=0.45u
XMPL1N1 PL1 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPL1N2 PL1 X1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPL2P1 PL2P X0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMPL2P2 PL2 XB1 PL2P VDDA sg13_hv_pmos w=2u l=0.45u
XMPL2N1 PL2 X0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPL2N2 PL2 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPL3P1 PL3P XB0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMPL3P2 PL3 XB1 PL3P VDDA sg13_hv_pmos w=2u l=0.45u
XMPL3N1 PL3 XB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPL3N2 PL3 XB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* predecode, bits 2 and 3: PHi high for the pair value i
XMPH0P1 PH0P X2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMPH0P2 PH0 X3 PH0P VDDA sg13_hv_pmos w=2u l=0.45u
XMPH0N1 PH0 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPH0N2 PH0 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPH1P1 PH1P XB2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMPH1P2 PH1 X3 PH1P VDDA sg13_hv_pmos w=2u l=0.45u
XMPH1N1 PH1 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPH1N2 PH1 X3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPH2P1 PH2P X2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMPH2P2 PH2 XB3 PH2P VDDA sg13_hv_pmos w=2u l=0.45u
XMPH2N1 PH2 X2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPH2N2 PH2 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPH3P1 PH3P XB2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMPH3P2 PH3 XB3 PH3P VDDA sg13_hv_pmos w=2u l=0.45u
XMPH3N1 PH3 XB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPH3N2 PH3 XB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 0: SELB from a NAND2 of the predecodes, SEL from an inverter
XMSA0 SELB0 PL0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u  ; static output: minimum size
XMSB0 SELB0 PH0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC0 SELB0 PL0 SN0 VSSA sg13_hv_nmos w=2u l=0.45u  ; two in series: twice W
XMSD0 SN0 PH0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP0 SEL0 SELB0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN0 SEL0 SELB0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 1
XMSA1 SELB1 PL1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB1 SELB1 PH0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC1 SELB1 PL1 SN1 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD1 SN1 PH0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP1 SEL1 SELB1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN1 SEL1 SELB1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 2
XMSA2 SELB2 PL2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB2 SELB2 PH0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC2 SELB2 PL2 SN2 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD2 SN2 PH0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP2 SEL2 SELB2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN2 SEL2 SELB2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 3
XMSA3 SELB3 PL3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB3 SELB3 PH0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC3 SELB3 PL3 SN3 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD3 SN3 PH0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP3 SEL3 SELB3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN3 SEL3 SELB3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 4
XMSA4 SELB4 PL0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB4 SELB4 PH1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC4 SELB4 PL0 SN4 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD4 SN4 PH1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP4 SEL4 SELB4 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN4 SEL4 SELB4 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 5
XMSA5 SELB5 PL1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB5 SELB5 PH1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC5 SELB5 PL1 SN5 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD5 SN5 PH1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP5 SEL5 SELB5 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN5 SEL5 SELB5 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 6
XMSA6 SELB6 PL2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB6 SELB6 PH1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC6 SELB6 PL2 SN6 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD6 SN6 PH1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP6 SEL6 SELB6 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN6 SEL6 SELB6 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 7
XMSA7 SELB7 PL3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB7 SELB7 PH1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC7 SELB7 PL3 SN7 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD7 SN7 PH1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP7 SEL7 SELB7 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN7 SEL7 SELB7 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 8
XMSA8 SELB8 PL0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB8 SELB8 PH2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC8 SELB8 PL0 SN8 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD8 SN8 PH2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP8 SEL8 SELB8 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN8 SEL8 SELB8 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 9
XMSA9 SELB9 PL1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB9 SELB9 PH2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC9 SELB9 PL1 SN9 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD9 SN9 PH2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP9 SEL9 SELB9 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN9 SEL9 SELB9 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 10
XMSA10 SELB10 PL2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB10 SELB10 PH2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC10 SELB10 PL2 SN10 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD10 SN10 PH2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP10 SEL10 SELB10 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN10 SEL10 SELB10 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 11
XMSA11 SELB11 PL3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB11 SELB11 PH2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC11 SELB11 PL3 SN11 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD11 SN11 PH2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP11 SEL11 SELB11 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN11 SEL11 SELB11 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 12
XMSA12 SELB12 PL0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB12 SELB12 PH3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC12 SELB12 PL0 SN12 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD12 SN12 PH3 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP12 SEL12 SELB12 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN12 SEL12 SELB12 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 13
XMSA13 SELB13 PL1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB13 SELB13 PH3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC13 SELB13 PL1 SN13 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD13 SN13 PH3 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP13 SEL13 SELB13 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN13 SEL13 SELB13 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 14
XMSA14 SELB14 PL2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB14 SELB14 PH3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC14 SELB14 PL2 SN14 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD14 SN14 PH3 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP14 SEL14 SELB14 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN14 SEL14 SELB14 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code 15
XMSA15 SELB15 PL3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSB15 SELB15 PH3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XMSC15 SELB15 PL3 SN15 VSSA sg13_hv_nmos w=2u l=0.45u
XMSD15 SN15 PH3 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMSP15 SEL15 SELB15 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMSN15 SEL15 SELB15 VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* code-change pulse: each level-shifted bit against a copy delayed by about 5.5 us, ORed into CHG
* delay currents from IBN, 1 uA each way
XDBN PDB IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; 5 uA into the PMOS diode
XDBP PDB PDB VDDA VDDA sg13_hv_pmos w=8u l=4u

* delay and compare, bit 0
XDSP0 DP0 PDB VDDA VDDA sg13_hv_pmos w=1.6u l=4u  ; 1 uA charge
XDWP0 DN0 X0 DP0 VDDA sg13_hv_pmos w=1u l=0.45u
XDWN0 DN0 X0 DS0 VSSA sg13_hv_nmos w=1u l=0.45u
XDSN0 DS0 IBN VSSA VSSA sg13_hv_nmos w=0.4u l=4u  ; 1 uA discharge
XDC0 DN0 VSSA cap_cmim w=52u l=52u  ; 4 pF: about 5.5 us to the inverter threshold at 1 uA
XDIP0 D0 DN0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XDIN0 D0 DN0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XDJP0 DB0 D0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XDJN0 DB0 D0 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
* EQ0 = not(X0 DB0 + XB0 D0), high while the bit equals its delayed copy
XEP10 EP0 X0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XEP20 EP0 DB0 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XEP30 EQ0 XB0 EP0 VDDA sg13_hv_pmos w=2u l=0.45u
XEP40 EQ0 D0 EP0 VDDA sg13_hv_pmos w=2u l=0.45u
XEN10 EQ0 X0 EA0 VSSA sg13_hv_nmos w=2u l=0.45u
XEN20 EA0 DB0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XEN30 EQ0 XB0 EB0 VSSA sg13_hv_nmos w=2u l=0.45u
XEN40 EB0 D0 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

* delay and compare, bit 1 (sizes as bit 0)
XDSP1 DP1 PDB VDDA VDDA sg13_hv_pmos w=1.6u l=4u
XDWP1 DN1 X1 DP1 VDDA sg13_hv_pmos w=1u l=0.45u
XDWN1 DN1 X1 DS1 VSSA sg13_hv_nmos w=1u l=0.45u
XDSN1 DS1 IBN VSSA VSSA sg13_hv_nmos w=0.4u l=4u
XDC1 DN1 VSSA cap_cmim w=52u l=52u
XDIP1 D1 DN1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XDIN1 D1 DN1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XDJP1 DB1 D1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XDJN1 DB1 D1 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
* EQ1
XEP11 EP1 X1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XEP21 EP1 DB1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XEP31 EQ1 XB1 EP1 VDDA sg13_hv_pmos w=2u l=0.45u
XEP41 EQ1 D1 EP1 VDDA sg13_hv_pmos w=2u l=0.45u
XEN11 EQ1 X1 EA1 VSSA sg13_hv_nmos w=2u l=0.45u
XEN21 EA1 DB1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XEN31 EQ1 XB1 EB1 VSSA sg13_hv_nmos w=2u l=0.45u
XEN41 EB1 D1 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

* delay and compare, bit 2 (sizes as bit 0)
XDSP2 DP2 PDB VDDA VDDA sg13_hv_pmos w=1.6u l=4u
XDWP2 DN2 X2 DP2 VDDA sg13_hv_pmos w=1u l=0.45u
XDWN2 DN2 X2 DS2 VSSA sg13_hv_nmos w=1u l=0.45u
XDSN2 DS2 IBN VSSA VSSA sg13_hv_nmos w=0.4u l=4u
XDC2 DN2 VSSA cap_cmim w=52u l=52u
XDIP2 D2 DN2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XDIN2 D2 DN2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XDJP2 DB2 D2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XDJN2 DB2 D2 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
* EQ2
XEP12 EP2 X2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XEP22 EP2 DB2 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XEP32 EQ2 XB2 EP2 VDDA sg13_hv_pmos w=2u l=0.45u
XEP42 EQ2 D2 EP2 VDDA sg13_hv_pmos w=2u l=0.45u
XEN12 EQ2 X2 EA2 VSSA sg13_hv_nmos w=2u l=0.45u
XEN22 EA2 DB2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XEN32 EQ2 XB2 EB2 VSSA sg13_hv_nmos w=2u l=0.45u
XEN42 EB2 D2 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

* delay and compare, bit 3 (sizes as bit 0)
XDSP3 DP3 PDB VDDA VDDA sg13_hv_pmos w=1.6u l=4u
XDWP3 DN3 X3 DP3 VDDA sg13_hv_pmos w=1u l=0.45u
XDWN3 DN3 X3 DS3 VSSA sg13_hv_nmos w=1u l=0.45u
XDSN3 DS3 IBN VSSA VSSA sg13_hv_nmos w=0.4u l=4u
XDC3 DN3 VSSA cap_cmim w=52u l=52u
XDIP3 D3 DN3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XDIN3 D3 DN3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XDJP3 DB3 D3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XDJN3 DB3 D3 VSSA VSSA sg13_hv_nmos w=1u l=0.45u
* EQ3
XEP13 EP3 X3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XEP23 EP3 DB3 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XEP33 EQ3 XB3 EP3 VDDA sg13_hv_pmos w=2u l=0.45u
XEP43 EQ3 D3 EP3 VDDA sg13_hv_pmos w=2u l=0.45u
XEN13 EQ3 X3 EA3 VSSA sg13_hv_nmos w=2u l=0.45u
XEN23 EA3 DB3 VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XEN33 EQ3 XB3 EB3 VSSA sg13_hv_nmos w=2u l=0.45u
XEN43 EB3 D3 VSSA VSSA sg13_hv_nmos w=2u l=0.45u

* CHG = NAND(EQ0..EQ3)
XCP0 CHG EQ0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XCP1 CHG EQ1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XCP2 CHG EQ2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XCP3 CHG EQ3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XCN0 CHG EQ0 CS0 VSSA sg13_hv_nmos w=4u l=0.45u
XCN1 CS0 EQ1 CS1 VSSA sg13_hv_nmos w=4u l=0.45u
XCN2 CS1 EQ2 CS2 VSSA sg13_hv_nmos w=4u l=0.45u
XCN3 CS2 EQ3 VSSA VSSA sg13_hv_nmos w=4u l=0.45u
.ends trim_ls
