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

* wire estimates
CW_X X VSSA 5f
CW_VBD VBD VSSA 5f
CW_GP GP VSSA 5f
CW_GN GN VSSA 5f
.ends dac2
