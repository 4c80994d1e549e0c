* dac_drive: low-swing switch gates for DAC1 and DAC2 from the comparator's rail-to-rail D/DB
.subckt dac_drive VDDA VSSA D DB VBH G1P G1N G2P G2N

* high rail VH: follower from VBH, a copy of VBC
XF VDDA VBH VH VSSA sg13_hv_nmos w=80u l=1u ng=2  ; twice the vtoi replica at twice its current
XCH VH VSSA cap_cmim w=50u l=50u  ; 3.7 pF: supplies the gate charge of an edge, 60 mV dip

* low rail VL: the follower's bias current through a diode
* VL sits about 0.3 V above the switch node, so an off switch is still 0.4 V below threshold and the
* gate swings only about 0.5 V. The diode also takes the charge every falling gate dumps.
XRL VH VL VSSA rppd w=1u l=104u  ; 27 kOhm: about 20 uA in the follower
XDL VL VL VSSA VSSA sg13_hv_nmos w=16u l=1u
XCL VL VSSA cap_cmim w=50u l=50u  ; 3.7 pF

* rail-to-rail inverters
* The PMOS must turn the drivers' PMOS off quickly. With 2u the falling line's driver held it at VH while the
* other rose, so the lines crossed only near VH, 0.65 Ts after CLK (design notes, D13).
XIPN DIP D VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XIPP DIP D VDDA VDDA sg13_hv_pmos w=16u l=0.45u
XINN DIN DB VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XINP DIN DB VDDA VDDA sg13_hv_pmos w=16u l=0.45u

* DAC1 gate drivers between VH and VL, PMOS in their own well on VH
X1PP G1P DIP VH VH sg13_hv_pmos w=32u l=0.45u  ; 0.25 pF of switch gates
X1PN G1P DIP VL VSSA sg13_hv_nmos w=2u l=0.45u  ; weaker than the pull-up: the lines cross above mid-swing
X1NP G1N DIN VH VH sg13_hv_pmos w=32u l=0.45u
X1NN G1N DIN VL VSSA sg13_hv_nmos w=2u l=0.45u

* DAC2 gate drivers, scaled to DAC2's gate line for the same edges as DAC1's
* DAC2's line also carries the other output's coupling dummy, so it is near half of DAC1's line.
* Keep the pull-down's gate small. A 1u/8u device coupled the DIP edge into the gate line, held the
* falling gate above VH for 4 ns, so both switches conducted well past DAC1's crossing.
X2PP G2P DIP VH VH sg13_hv_pmos w=15u l=0.45u
X2PN G2P DIP VL VSSA sg13_hv_nmos w=0.9u l=0.45u
X2NP G2N DIN VH VH sg13_hv_pmos w=15u l=0.45u
X2NN G2N DIN VL VSSA sg13_hv_nmos w=0.9u l=0.45u

* wire estimates
CW_DIP DIP VSSA 2f
CW_DIN DIN VSSA 2f
CW_G1P G1P VSSA 20f
CW_G1N G1N VSSA 20f
CW_G2P G2P VSSA 10f
CW_G2N G2N VSSA 10f
.ends dac_drive
