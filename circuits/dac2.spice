* DAC2 cell: 2 degenerated NMOS units of 10 uA steered by the low-swing gates GP/GN (NRZ).
.subckt dac2 VDDA VSSA OUTP OUTN GP GN VBD

* tail degeneration, one 24 kOhm resistor per unit
XR0 S VSSA VSSA rppd w=1u l=93u  ; 0.24 V at code 8, 0.30 V at code 2
XR1 S VSSA VSSA rppd w=1u l=93u

* tail
XT X VBD S VSSA sg13_hv_nmos w=48u l=2u ng=2  ; 24u/2u unit: Vdsat 0.19 V at ss_hot, code 2

* current switches
* No separate cascode: the conducting switch stays saturated and is the tail's cascode.
XSP OUTP GP X VSSA sg13_hv_nmos w=32u l=0.45u ng=2  ; GP high: tail from OUTP, Vdsat 0.15 V
XSN OUTN GN X VSSA sg13_hv_nmos w=32u l=0.45u ng=2  ; GN high: tail from OUTN

* gate-coupling dummies, gate on the opposite line, drain and source on the output
* A rising switch gate pushes its output up by its overlap and its channel's drain share, and the charge
* stays on C2 until the line falls again: a v2 step of 4 % of Rz I_T2 towards each new bit. The dummies never
* conduct, so they couple only by overlap and need more width than the switch. 84u also takes out the share
* of the Rz step that the Rz ladder's tap capacitance holds back from C2 (v2_step within 0.36 % at all corners).
XDP OUTP GN OUTP VSSA sg13_hv_nmos w=84u l=0.45u ng=4
XDN OUTN GP OUTN VSSA sg13_hv_nmos w=84u l=0.45u ng=4

* wire estimates
CW_X X VSSA 5f
CW_VBD VBD VSSA 5f
CW_GP GP VSSA 5f
CW_GN GN VSSA 5f
.ends dac2
