* V-to-I reference: I_ref = VREF/Rrep, mirrored into the DAC tail line, the switch-level lines and the IQ sink.
.subckt vtoi VDDA VSSA VREF REPT REPB IBN VBD1 VBD2 VBC IQ VBH CHG VBDF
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
RW_VBD VBD1 VBD2 1  ; VBD2 pin, wire estimate

* switch-level generator: one unit of current down a stack
* VBHG = VBC + Vgs of the dac_drive follower; VBC = V_X + Vgs of a switch; V_X = Vdeg + Vds(TG) + I R_a.
* TG is a 1.25-width tail at the DAC tail's gate and current, so it sits in triode at about 0.55 Vov, and R_a
* adds the rest of Vdsat plus margin.
* The stack top (VBHG, up to 2.4 V) has no room for the degenerated mirror at 3.0 V, so its unit current comes
* from a fifth reference unit through a plain PMOS pair. That current's noise moves VBHG by tens of kOhm of
* stack, and VBH sets the conducting switch's gate, the tail's cascode, so VBH is low-passed below.
XRU SU VSSA VSSA rppd w=1u l=93u
XUT XU VBD1 SU VSSA sg13_hv_nmos w=24u l=2u  ; fifth tail unit
XUC PU NCN XU VSSA sg13_hv_nmos w=16u l=0.45u  ; switch replica on the op-amp cascode line, not VBC: no zero-current state
XUP PU PU VDDA VDDA sg13_hv_pmos w=16u l=4u  ; diode
XGP0 VBHG PU VDDA VDDA sg13_hv_pmos w=16u l=4u  ; copy into the stack, Vdsat about 0.3 V
XGF VBHG VBHG VBC VSSA sg13_hv_nmos w=40u l=1u  ; replica of half the dac_drive follower
XGS VBC VBC GY VSSA sg13_hv_nmos w=16u l=0.45u  ; switch unit, diode
* R_a in two halves: GM is the lowest tail drain that GOOD accepts
XGRA1 GY GM VSSA rppd w=1u l=23.75u  ; R_a 12.3 kOhm in all, set for equal margins at ss_hot
XGRA2 GM GA VSSA rppd w=1u l=23.75u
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
XCBD VBD1 VSSA cap_cmim w=36u l=36u  ; 1.9 pF
XCBC VBC VSSA cap_cmim w=36u l=36u  ; 1.9 pF

* wire estimates
CW_VBD VBD1 VSSA 20f
CW_VBC VBC VSSA 20f
CW_VBHG VBHG VSSA 10f
CW_VBH VBH VSSA 20f

* DAC gate filter: VBD1 through a pseudo-resistor into VBDF, pole 1 Hz to 4 Hz
* Every device with a junction on VBDF is a PMOS in an n-well held at VBD1, so the junctions leak into a
* zero-volt diode and the GOhm pseudo-resistor sees no leakage current.
XPN1 PN PB VDDA VDDA sg13_hv_pmos w=0.3u l=40u  ; about 23 nA from the PB line
XPN2 PN PN VSSA VSSA sg13_hv_nmos w=1u l=4u
XPN3 PRG PN VSSA VSSA sg13_hv_nmos w=1u l=4u
XPRR PRG PRG VBD1 VBD1 sg13_hv_pmos w=100u l=2u ng=10  ; replica: 2 nA/sq, deep weak inversion
XPR VBDF PRG VBD1 VBD1 sg13_hv_pmos w=0.3u l=30u  ; 1/5000 of the replica: R = Ut/(23 nA/5000), 1.3 to 4.3 GOhm
XCF VSSA VBDF VSSA VSSA sg13_hv_nmos w=3000u l=2.5u ng=120  ; 30 pF, short fingers: channel resistance in series is noise on VBDF
XBYP VBDF BYPB VBD1 VBD1 sg13_hv_pmos w=10u l=0.45u  ; bypass, Vsg = VBD1 when on

* switch-level filter: VBHG through a second pseudo-resistor into VBH, pole 7 Hz to 25 Hz
* VBH reaches the input at about 0.04 V/V (ss_hot), so 5 pF does: its in-band kT/C is 0.2 uV at the input.
* Junctions on VBH sit in n-wells at VBHG, as on VBDF. The cap also takes the follower's kickback from VH.
XPN4 PRH PN VSSA VSSA sg13_hv_nmos w=1u l=4u  ; 23 nA, drawn from the stack: VBHG moves about 1 mV
XPRRH PRH PRH VBHG VBHG sg13_hv_pmos w=100u l=2u ng=10  ; replica as XPRR
XPRH VBH PRH VBHG VBHG sg13_hv_pmos w=0.3u l=30u  ; as XPR: 1.3 to 4.3 GOhm
XCFH VSSA VBH VSSA VSSA sg13_hv_nmos w=500u l=2.5u ng=20  ; 5 pF: VBHG's 10 uA slews it in about 1 us at start-up
XBYH VBH BYPB VBHG VBHG sg13_hv_pmos w=10u l=0.45u  ; bypass on the same BYPB as XBYP

* supply-good comparators, 2.5 uA tails from PB, each with a common-source stage: outputs low when good
* REPT above VREF - 25 mV: the VREF side is twice as wide
XGAT TL PB VDDA VDDA sg13_hv_pmos w=4u l=4u
XGA1 WAL VREF TL TL sg13_hv_pmos w=8u l=2u
XGA2 DAL REPT TL TL sg13_hv_pmos w=4u l=2u
XGA3 DAL DAL VSSA VSSA sg13_hv_nmos w=2u l=4u
XGA4 WAL DAL VSSA VSSA sg13_hv_nmos w=2u l=4u
XGA5 FAL WAL VSSA VSSA sg13_hv_nmos w=2u l=1u
XGA6 FAL PB VDDA VDDA sg13_hv_pmos w=2u l=4u
* REPT below VREF + 25 mV
XGHT TH PB VDDA VDDA sg13_hv_pmos w=4u l=4u
XGH1 WAH REPT TH TH sg13_hv_pmos w=8u l=2u
XGH2 DAH VREF TH TH sg13_hv_pmos w=4u l=2u
XGH3 DAH DAH VSSA VSSA sg13_hv_nmos w=2u l=4u
XGH4 WAH DAH VSSA VSSA sg13_hv_nmos w=2u l=4u
XGH5 FAH WAH VSSA VSSA sg13_hv_nmos w=2u l=1u
XGH6 FAH PB VDDA VDDA sg13_hv_pmos w=2u l=4u
* reference-leg tail drain XR above GM, 60 mV under its design value
XGCT TC PB VDDA VDDA sg13_hv_pmos w=4u l=4u
XGC1 WC GM TC TC sg13_hv_pmos w=4u l=2u
XGC2 DC XR TC TC sg13_hv_pmos w=4u l=2u
XGC3 DC DC VSSA VSSA sg13_hv_nmos w=2u l=4u
XGC4 WC DC VSSA VSSA sg13_hv_nmos w=2u l=4u
XGC5 FC WC VSSA VSSA sg13_hv_nmos w=2u l=1u
XGC6 FC PB VDDA VDDA sg13_hv_pmos w=2u l=4u
* the comparators' high-gain nodes, about 5 fF of wire each. A decision during a slow supply ramp is slow, and
* with only device capacitance there a Newton iterate diverged (PSP limits no step): the 100 us ramp stopped on a
* NaN solution at tt as FAL fell through 1.1 V (VDDA 1.35 V) and at ff_cold as WAL rose through 0.3 V (1.27 V;
* design notes, revision 8)
CW_WAL WAL VSSA 5f
CW_WAH WAH VSSA 5f
CW_WC WC VSSA 5f
CW_FAL FAL VSSA 5f
CW_FAH FAH VSSA 5f
CW_FC FC VSSA 5f
* mirror output in saturation: one PMOS unit copy against a 1.15-unit NMOS tail on VBD1
* NB stays low while the copy into VBD1 holds; it rises once that copy falls by more than about 13 %.
XRB0 VDDA MBS VSSA rppd w=1u l=116u
XMB NBM PG MBS VDDA sg13_hv_pmos w=16u l=4u
XMBC NB NCM NBM VDDA sg13_hv_pmos w=16u l=1u
XNB NB VBD1 NBS VSSA sg13_hv_nmos w=27.6u l=2u
XRNB NBS VSSA VSSA rppd w=1u l=80.9u  ; 20.9 kOhm, 24 kOhm / 1.15

* The operating point does not converge from ngspice's default guess with the comparators' two gain
* stages in series, so it starts from the regulating state.
.nodeset v(FAL)=0 v(FAH)=0 v(FC)=0

* GOOD = NOR(FAL, FAH, FC, NB), GOODB its complement
XGP1 GP1 FAL VDDA VDDA sg13_hv_pmos w=4u l=0.45u
XGP2 GP2 FAH GP1 VDDA sg13_hv_pmos w=4u l=0.45u
XGP3 GP3 FC GP2 VDDA sg13_hv_pmos w=4u l=0.45u
XGP4 GOOD NB GP3 VDDA sg13_hv_pmos w=4u l=0.45u
XGN1 GOOD FAL VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XGN2 GOOD FAH VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XGN3 GOOD FC VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XGN4 GOOD NB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XGIP GOODB GOOD VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XGIN GOODB GOOD VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* GOODD: 23 nA into 10 pF, about 0.7 ms to the inverter's threshold, reset at once while GOOD is low
* The delay is far longer than the chain needs because VREF may still be rising after GOOD: the filter
* must not close on a reference that has not arrived.
XDI DLY PB VDDA VDDA sg13_hv_pmos w=0.3u l=40u
XDR DLY GOODB VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XDC DLY VSSA cap_cmim w=82u l=82u  ; 10 pF
XDIP DLYB DLY VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XDIN DLYB DLY VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* BYPB = NOR(not GOODD, CHG): low, bypass on, until the delay has run out and during every code change
XYP1 BYPS DLYB VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XYP2 BYPB CHG BYPS VDDA sg13_hv_pmos w=2u l=0.45u
XYN1 BYPB DLYB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XYN2 BYPB CHG VSSA VSSA sg13_hv_nmos w=1u l=0.45u

CW_VBDF VBDF VSSA 50f
.ends vtoi
