* Bias block: IBN reference diode from the 10 uA IBIAS pin, VCM1 and VCM2 dividers.
.subckt bias VDDA VSSA IBIAS IBN VCM1 VCM2
* reference diode, two units
XMD IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=4u l=4u ng=2  ; two fingers of the 2u/4u unit, 5 uA each, long L for matching
* IBN line filter
XRF IBIAS IBN VSSA rppd w=0.5u l=96u  ; about 50 kOhm, no DC current (gates only)
XCF VSSA IBN VSSA VSSA sg13_hv_nmos w=20u l=20u  ; gate capacitor, 1.65 pF in inversion: pole near 2 MHz, holds IBN against gate kicks
* common-mode divider
* 50 identical segments: 32 top, 3 middle, 15 bottom give 0.36 and 0.30 VDDA
* unit rppd w=0.5u l=38u, about 19.7 kOhm: 3.4 uA total at 3.3 V
XRD1 VDDA ND1 VSSA rppd w=0.5u l=38u
XRD2 ND1 ND2 VSSA rppd w=0.5u l=38u
XRD3 ND2 ND3 VSSA rppd w=0.5u l=38u
XRD4 ND3 ND4 VSSA rppd w=0.5u l=38u
XRD5 ND4 ND5 VSSA rppd w=0.5u l=38u
XRD6 ND5 ND6 VSSA rppd w=0.5u l=38u
XRD7 ND6 ND7 VSSA rppd w=0.5u l=38u
XRD8 ND7 ND8 VSSA rppd w=0.5u l=38u
XRD9 ND8 ND9 VSSA rppd w=0.5u l=38u
XRD10 ND9 ND10 VSSA rppd w=0.5u l=38u
XRD11 ND10 ND11 VSSA rppd w=0.5u l=38u
XRD12 ND11 ND12 VSSA rppd w=0.5u l=38u
XRD13 ND12 ND13 VSSA rppd w=0.5u l=38u
XRD14 ND13 ND14 VSSA rppd w=0.5u l=38u
XRD15 ND14 ND15 VSSA rppd w=0.5u l=38u
XRD16 ND15 ND16 VSSA rppd w=0.5u l=38u
XRD17 ND16 ND17 VSSA rppd w=0.5u l=38u
XRD18 ND17 ND18 VSSA rppd w=0.5u l=38u
XRD19 ND18 ND19 VSSA rppd w=0.5u l=38u
XRD20 ND19 ND20 VSSA rppd w=0.5u l=38u
XRD21 ND20 ND21 VSSA rppd w=0.5u l=38u
XRD22 ND21 ND22 VSSA rppd w=0.5u l=38u
XRD23 ND22 ND23 VSSA rppd w=0.5u l=38u
XRD24 ND23 ND24 VSSA rppd w=0.5u l=38u
XRD25 ND24 ND25 VSSA rppd w=0.5u l=38u
XRD26 ND25 ND26 VSSA rppd w=0.5u l=38u
XRD27 ND26 ND27 VSSA rppd w=0.5u l=38u
XRD28 ND27 ND28 VSSA rppd w=0.5u l=38u
XRD29 ND28 ND29 VSSA rppd w=0.5u l=38u
XRD30 ND29 ND30 VSSA rppd w=0.5u l=38u
XRD31 ND30 ND31 VSSA rppd w=0.5u l=38u
XRD32 ND31 VCM2 VSSA rppd w=0.5u l=38u
XRD33 VCM2 NM1 VSSA rppd w=0.5u l=38u
XRD34 NM1 NM2 VSSA rppd w=0.5u l=38u
XRD35 NM2 VCM1 VSSA rppd w=0.5u l=38u
XRD36 VCM1 NB1 VSSA rppd w=0.5u l=38u
XRD37 NB1 NB2 VSSA rppd w=0.5u l=38u
XRD38 NB2 NB3 VSSA rppd w=0.5u l=38u
XRD39 NB3 NB4 VSSA rppd w=0.5u l=38u
XRD40 NB4 NB5 VSSA rppd w=0.5u l=38u
XRD41 NB5 NB6 VSSA rppd w=0.5u l=38u
XRD42 NB6 NB7 VSSA rppd w=0.5u l=38u
XRD43 NB7 NB8 VSSA rppd w=0.5u l=38u
XRD44 NB8 NB9 VSSA rppd w=0.5u l=38u
XRD45 NB9 NB10 VSSA rppd w=0.5u l=38u
XRD46 NB10 NB11 VSSA rppd w=0.5u l=38u
XRD47 NB11 NB12 VSSA rppd w=0.5u l=38u
XRD48 NB12 NB13 VSSA rppd w=0.5u l=38u
XRD49 NB13 NB14 VSSA rppd w=0.5u l=38u
XRD50 NB14 VSSA VSSA rppd w=0.5u l=38u
* reference filters
XCV1 VCM1 VSSA cap_cmim w=20u l=20u  ; 0.6 pF: about 1 MHz pole with the 0.2 MOhm divider
XCV2 VCM2 VSSA cap_cmim w=20u l=20u  ; 0.6 pF: same pole on VCM2
* wire estimates: IBN, VCM1 and VCM2 run to every block
CW_IBN IBN VSSA 40f
CW_VCM1 VCM1 VSSA 30f
CW_VCM2 VCM2 VSSA 30f
.ends bias
