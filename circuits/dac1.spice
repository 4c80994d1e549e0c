* DAC1 cell: 16 degenerated NMOS units of 10 uA steered by the low-swing gates GP/GN (NRZ).
.subckt dac1 VDDA VSSA OUTP OUTN GP GN VBD

* tail degeneration, one 24 kOhm resistor per unit
XR0 S VSSA VSSA rppd w=1u l=93u  ; 0.24 V at code 8, 0.30 V at code 2
XR1 S VSSA VSSA rppd w=1u l=93u
XR2 S VSSA VSSA rppd w=1u l=93u
XR3 S VSSA VSSA rppd w=1u l=93u
XR4 S VSSA VSSA rppd w=1u l=93u
XR5 S VSSA VSSA rppd w=1u l=93u
XR6 S VSSA VSSA rppd w=1u l=93u
XR7 S VSSA VSSA rppd w=1u l=93u
XR8 S VSSA VSSA rppd w=1u l=93u
XR9 S VSSA VSSA rppd w=1u l=93u
XR10 S VSSA VSSA rppd w=1u l=93u
XR11 S VSSA VSSA rppd w=1u l=93u
XR12 S VSSA VSSA rppd w=1u l=93u
XR13 S VSSA VSSA rppd w=1u l=93u
XR14 S VSSA VSSA rppd w=1u l=93u
XR15 S VSSA VSSA rppd w=1u l=93u

* tail
XT X VBD S VSSA sg13_hv_nmos w=384u l=2u ng=16  ; 24u/2u unit: Vdsat 0.19 V at ss_hot, code 2

* current switches
* No separate cascode: the conducting switch stays saturated and is the tail's cascode.
XSP OUTP GP X VSSA sg13_hv_nmos w=256u l=0.45u ng=16  ; GP high: tail from OUTP, Vdsat 0.15 V
XSN OUTN GN X VSSA sg13_hv_nmos w=256u l=0.45u ng=16  ; GN high: tail from OUTN

* wire estimates
CW_X X VSSA 20f
CW_VBD VBD VSSA 20f
CW_GP GP VSSA 20f
CW_GN GN VSSA 20f
.ends dac1
