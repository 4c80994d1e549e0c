* V-to-I reference: I_ref = VREF/Rrep, mirrored into the DAC tail line, the switch-level lines and the IQ sink.
.subckt vtoi VDDA VSSA VREF REPT REPB IBN VBD1 VBD2 VBC IQ VBH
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
XBN4 NCM IBN VSSA VSSA sg13_hv_nmos w=2u l=4u  ; IBN unit: 5 uA out of the mirror cascode generator
XBP4 NCM NCM NCMS VDDA sg13_hv_pmos w=8u l=1u  ; diode: NCM for the degenerated mirror's cascodes
XBR4 VDDA NCMS VSSA rppd w=0.5u l=345u  ; 180 kOhm: 0.9 V, the 0.3 V degeneration plus Vdsat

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

* PMOS mirror: 4 diode units carry I_ref, 10 uA per unit
* The 30 kOhm source resistors take the mirror's flicker noise down by about 1 + gm R.
XRD0 VDDA MDS VSSA rppd w=1u l=116u  ; 30 kOhm: 0.3 V degeneration at 10 uA
XRD1 VDDA MDS VSSA rppd w=1u l=116u
XRD2 VDDA MDS VSSA rppd w=1u l=116u
XRD3 VDDA MDS VSSA rppd w=1u l=116u
XMD MD PG MDS VDDA sg13_hv_pmos w=64u l=4u ng=4  ; 4 fingers of the 16u/4u PMOS unit
XMDC PG NCM MD VDDA sg13_hv_pmos w=64u l=1u ng=4  ; cascode; PG taken at its drain

* PMOS mirror: reference leg copy, 4 units
XRM0 VDDA MRS VSSA rppd w=1u l=116u
XRM1 VDDA MRS VSSA rppd w=1u l=116u
XRM2 VDDA MRS VSSA rppd w=1u l=116u
XRM3 VDDA MRS VSSA rppd w=1u l=116u
XMR MR PG MRS VDDA sg13_hv_pmos w=64u l=4u ng=4
XMRC VBD1 NCM MR VDDA sg13_hv_pmos w=64u l=1u ng=4  ; cascode: drain Vsd matched to the diode side

* NMOS reference leg: 4 DAC units, I_ref
* The cascode is the DAC switch itself with its gate on VBC, so the tail drains sit where the DACs' do.
XRR0 SR VSSA VSSA rppd w=1u l=93u  ; 24 kOhm per unit, as in the DACs
XRR1 SR VSSA VSSA rppd w=1u l=93u
XRR2 SR VSSA VSSA rppd w=1u l=93u
XRR3 SR VSSA VSSA rppd w=1u l=93u
XRT XR VBD1 SR VSSA sg13_hv_nmos w=96u l=2u ng=4  ; 4 fingers of the 24u/2u tail unit
XRC VBD1 VBC XR VSSA sg13_hv_nmos w=64u l=0.45u ng=4  ; 4 fingers of the 16u/0.45u switch unit
RW_VBD VBD1 VBD2 1  ; DAC2 tail line, wire estimate

* switch-level generator: one unit of current down a stack
* VBH = VBC + Vgs of the dac_drive follower; VBC = V_X + Vgs of a switch; V_X = Vdeg + Vds(TG) + I R_a.
* TG is a 1.25-width tail at the DAC tail's gate and current, so it sits in triode at about 0.55 Vov, and R_a
* adds the rest of Vdsat plus margin.
* The stack top (VBH, up to 2.4 V) has no room for the degenerated mirror at 3.0 V, so its unit current comes
* from a fifth reference unit through a plain PMOS pair. Noise here does not reach the DAC current.
XRU SU VSSA VSSA rppd w=1u l=93u
XUT XU VBD1 SU VSSA sg13_hv_nmos w=24u l=2u  ; fifth tail unit
XUC PU NCN XU VSSA sg13_hv_nmos w=16u l=0.45u  ; switch replica on the op-amp cascode line, not VBC: no zero-current state
XUP PU PU VDDA VDDA sg13_hv_pmos w=16u l=4u  ; diode
XGP0 VBH PU VDDA VDDA sg13_hv_pmos w=16u l=4u  ; copy into the stack, Vdsat about 0.3 V
XGF VBH VBH VBC VSSA sg13_hv_nmos w=40u l=1u  ; replica of half the dac_drive follower
XGS VBC VBC GY VSSA sg13_hv_nmos w=16u l=0.45u  ; switch unit, diode
XGRA GY GA VSSA rppd w=1u l=47.5u  ; R_a 12.3 kOhm, set for equal margins at ss_hot
XGT GA VBD1 GT VSSA sg13_hv_nmos w=30u l=2u  ; 1.25 tail units on one resistor: triode at about 0.55 Vov
XGRT GT VSSA VSSA rppd w=1u l=93u  ; 24 kOhm: Vdeg as in a DAC unit

* IQ bias: I_ref/4 into a plain diode
XRQ0 VDDA MQS VSSA rppd w=1u l=116u
XQP0 MQ PG MQS VDDA sg13_hv_pmos w=16u l=4u  ; PMOS unit copy
XQP1 QG NCM MQ VDDA sg13_hv_pmos w=16u l=1u  ; cascode
XQD QR QG VSSA VSSA sg13_hv_nmos w=32u l=2u  ; mirror input unit, low Vov: IQ works from 0.35 V
XQDC QG QC QR VSSA sg13_hv_nmos w=16u l=1u  ; cascode: input Vds matched to the sink (low-voltage cascode mirror)
XRQC0 VDDA MQCS VSSA rppd w=1u l=116u
XQP2 MQC PG MQCS VDDA sg13_hv_pmos w=16u l=4u  ; PMOS unit copy
XQP3 QC NCM MQC VDDA sg13_hv_pmos w=16u l=1u  ; cascode
XQCD QC QC QS VSSA sg13_hv_nmos w=16u l=1u  ; diode, 1/3 of the IQ cascode
XQCR QS VSSA VSSA rppd w=1u l=69u  ; 18 kOhm: IQ sink drains near 0.18 V

* IQ sink: 3 units, 0.75 I_ref
XQS0 XQ QG VSSA VSSA sg13_hv_nmos w=32u l=2u  ; copy of the IQ diode
XQS1 XQ QG VSSA VSSA sg13_hv_nmos w=32u l=2u
XQS2 XQ QG VSSA VSSA sg13_hv_nmos w=32u l=2u
XQC IQ QC XQ VSSA sg13_hv_nmos w=48u l=1u  ; cascode, 3x the generator diode

* bias line decoupling
XCBD VBD1 VSSA cap_cmim w=36u l=36u  ; 1.9 pF against switch kickback
XCBC VBC VSSA cap_cmim w=36u l=36u  ; 1.9 pF
XCBH VBH VSSA cap_cmim w=36u l=36u  ; 1.9 pF: the follower gate sees every gate-line edge

* wire estimates
CW_VBD VBD1 VSSA 20f
CW_VBC VBC VSSA 20f
CW_VBH VBH VSSA 20f
.ends vtoi
