* V-to-I reference: I_ref = VREF/Rrep, mirrored into the DAC tail, cascode and IQ sink bias lines.
.subckt vtoi VDDA VSSA VREF REPT REPB IBN VBD1 VBD2 VBC IQ
+ params: stbv=0 stbi=0

* replica return
RW_REPB REPB VSSA 1  ; metal strap REPB to VSSA, wire estimate

* op-amp bias from IBN
XBN1 PB IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit: 5 uA into the PB diode
XBP1 PB PB VDDA VDDA sg13_hv_pmos w=8u l=4u  ; PMOS unit diode: PB line
XBP2 NCN PB VDDA VDDA sg13_hv_pmos w=8u l=4u  ; 5 uA into the VBCN generator
XBN2 NCN NCN NCS VSSA sg13_hv_nmos w=2u l=4u  ; diode: VBCN = 5 uA x 80 kOhm + Vgs
XBR2 NCS VSSA VSSA rppd w=0.5u l=154u  ; 80 kOhm: fold nodes near 0.6 V
XBN3 NCPD IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit: 5 uA out of the VBCP generator
XBP3 NCPD NCPD NCPS VDDA sg13_hv_pmos w=8u l=1u  ; diode like the PMOS cascodes: VBCP
XBR3 VDDA NCPS VSSA rppd w=0.5u l=230u  ; 120 kOhm: 0.6 V, PMOS unit Vsd above its Vdsat

* op-amp tail and input pair
XAT1 TA PB VDDA VDDA sg13_hv_pmos w=8u l=4u  ; tail: two PMOS units, 10 uA
XAT2 TA PB VDDA VDDA sg13_hv_pmos w=8u l=4u  ; tail, second unit
XAI1 F1 VREF TA TA sg13_hv_pmos w=20u l=2u  ; non-inverting input, own well at TA, large area for offset
XAI2 F2 REPT TA TA sg13_hv_pmos w=20u l=2u  ; inverting input (REPT sense)

* op-amp folding sinks and NMOS cascodes
XAF1 F1 IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; fold sink: two IBN units, 10 uA
XAF2 F1 IBN VSSA VSSA sg13_hv_nmos w=2u l=4u
XAF3 F2 IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; fold sink, other side
XAF4 F2 IBN VSSA VSSA sg13_hv_nmos w=2u l=4u
XAC1 O1 NCN F1 VSSA sg13_hv_nmos w=4u l=1u  ; NMOS cascode, 5 uA
XAC2 OA NCN F2 VSSA sg13_hv_nmos w=4u l=1u  ; NMOS cascode, output side

* op-amp PMOS cascoded mirror load
XAL1 L1 O1 VDDA VDDA sg13_hv_pmos w=8u l=4u  ; load unit, gate at O1 (low-voltage cascode mirror)
XAL2 L2 O1 VDDA VDDA sg13_hv_pmos w=8u l=4u  ; load unit, output side
XAL3 O1 NCPD L1 VDDA sg13_hv_pmos w=8u l=1u  ; PMOS cascode
XAL4 OA NCPD L2 VDDA sg13_hv_pmos w=8u l=1u  ; PMOS cascode, output side

* compensation and loop probe
XCC OA VSSA cap_cmim w=36u l=36u  ; 1.9 pF dominant pole at the op-amp output
vstb GP OA dc 0 ac {stbv}  ; stability probe, 0 V and 0 A (AC only in the vtoi_stb bench)
istb VSSA OA dc 0 ac {stbi}

* pass device
XPS PG GP REPT VSSA sg13_hv_nmos w=20u l=1u  ; follower: REPT is 1/gm low, loop pole far out

* PMOS mirror: 4 diode units carry I_ref
XMD MD PG VDDA VDDA sg13_hv_pmos w=32u l=4u ng=4  ; 4 fingers of the 8u/4u PMOS unit, I_ref/4 each
XMDC PG NCPD MD VDDA sg13_hv_pmos w=32u l=1u  ; cascode; PG taken at its drain

* PMOS mirror: reference leg copy, 4 units
XMR MR PG VDDA VDDA sg13_hv_pmos w=32u l=4u ng=4  ; copy of the diode fingers
XMRC VBD1 NCPD MR VDDA sg13_hv_pmos w=32u l=1u  ; cascode: drain Vsd matched to the diode side

* NMOS reference leg: 4 degenerated units, I_ref, sources joined as in the DACs
XRR0 SR VSSA VSSA rppd w=0.5u l=115u  ; rppd 60 kOhm each: 0.3 V degeneration at 5 uA
XRR1 SR VSSA VSSA rppd w=0.5u l=115u
XRR2 SR VSSA VSSA rppd w=0.5u l=115u
XRR3 SR VSSA VSSA rppd w=0.5u l=115u
XRT XR VBD1 SR VSSA sg13_hv_nmos w=32u l=2u ng=4  ; 4 fingers of the 8u/2u tail unit, moderate inversion
XRC VBD1 VBC XR VSSA sg13_hv_nmos w=32u l=1u ng=4  ; cascode, gate VBC
RW_VBD VBD1 VBD2 1  ; DAC2 tail line: same unit as DAC1, wire estimate

* VBC generator: I_ref/4 through a cascode replica diode on 90 kOhm
XGP0 MG PG VDDA VDDA sg13_hv_pmos w=8u l=4u  ; PMOS unit copy
XGP1 VBC NCPD MG VDDA sg13_hv_pmos w=8u l=1u  ; cascode
XGN VBC VBC GS VSSA sg13_hv_nmos w=8u l=1u  ; diode like the cascode unit
XGR GS VSSA VSSA rppd w=0.5u l=173u  ; 90 kOhm: tail drains at 0.45 V

* IQ bias: I_ref/4 into a plain diode
XQP0 MQ PG VDDA VDDA sg13_hv_pmos w=8u l=4u  ; PMOS unit copy
XQP1 QG NCPD MQ VDDA sg13_hv_pmos w=8u l=1u  ; cascode
XQD QR QG VSSA VSSA sg13_hv_nmos w=16u l=2u  ; mirror input unit, low Vov: IQ works from 0.35 V
XQDC QG QC QR VSSA sg13_hv_nmos w=8u l=1u  ; cascode: input Vds matched to the sink (low-voltage cascode mirror)
XQP2 MQC PG VDDA VDDA sg13_hv_pmos w=8u l=4u  ; PMOS unit copy
XQP3 QC NCPD MQC VDDA sg13_hv_pmos w=8u l=1u  ; cascode
XQCD QC QC QS VSSA sg13_hv_nmos w=8u l=1u  ; diode, 1/3 of the IQ cascode
XQCR QS VSSA VSSA rppd w=0.5u l=69u  ; 36 kOhm: IQ sink drains near 0.18 V

* IQ sink: 3 units, 0.75 I_ref
XQS0 XQ QG VSSA VSSA sg13_hv_nmos w=16u l=2u  ; copy of the IQ diode
XQS1 XQ QG VSSA VSSA sg13_hv_nmos w=16u l=2u
XQS2 XQ QG VSSA VSSA sg13_hv_nmos w=16u l=2u
XQC IQ QC XQ VSSA sg13_hv_nmos w=24u l=1u  ; cascode, 3x the generator diode

* DAC bias line decoupling
XCBD VBD1 VSSA cap_cmim w=36u l=36u  ; 1.9 pF: holds VBD against switch kickback (line impedance near 70 kOhm)
XCBC VBC VSSA cap_cmim w=36u l=36u  ; 1.9 pF: holds VBC against switch kickback (line impedance near 100 kOhm)

* wire estimates
CW_VBD VBD1 VSSA 20f  ; wire estimate
CW_VBC VBC VSSA 20f  ; wire estimate
.ends vtoi
