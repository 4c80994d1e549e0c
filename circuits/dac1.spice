* DAC1 cell: 16 cascoded, degenerated NMOS units (80 uA) steered by D/DB (NRZ).
.subckt dac1 VDDA VSSA OUTP OUTN D DB VBD VBC
* tail: 16 units of 5 uA, as the vtoi reference leg; the units share one source node
XR0 S VSSA VSSA rppd w=0.5u l=115u  ; 60 kOhm each: 0.3 V degeneration, low noise and mismatch
XR1 S VSSA VSSA rppd w=0.5u l=115u
XR2 S VSSA VSSA rppd w=0.5u l=115u
XR3 S VSSA VSSA rppd w=0.5u l=115u
XR4 S VSSA VSSA rppd w=0.5u l=115u
XR5 S VSSA VSSA rppd w=0.5u l=115u
XR6 S VSSA VSSA rppd w=0.5u l=115u
XR7 S VSSA VSSA rppd w=0.5u l=115u
XR8 S VSSA VSSA rppd w=0.5u l=115u
XR9 S VSSA VSSA rppd w=0.5u l=115u
XR10 S VSSA VSSA rppd w=0.5u l=115u
XR11 S VSSA VSSA rppd w=0.5u l=115u
XR12 S VSSA VSSA rppd w=0.5u l=115u
XR13 S VSSA VSSA rppd w=0.5u l=115u
XR14 S VSSA VSSA rppd w=0.5u l=115u
XR15 S VSSA VSSA rppd w=0.5u l=115u
XT X VBD S VSSA sg13_hv_nmos w=128u l=2u ng=16  ; 16 fingers of the 8u/2u tail unit
XC CS VBC X VSSA sg13_hv_nmos w=128u l=1u ng=16  ; cascode, 16 fingers of 8u/1u: holds the tail off the switch node

* current switches
XSP OUTP D CS VSSA sg13_hv_nmos w=8u l=0.45u  ; D high: tail from OUTP, small drop at VDDA gate drive
XSN OUTN DB CS VSSA sg13_hv_nmos w=8u l=0.45u  ; DB high: tail from OUTN
* wire estimates
CW_CS CS VSSA 20f  ; wire estimate, switch node across the units
CW_VBD VBD VSSA 20f  ; wire estimate
CW_VBC VBC VSSA 20f  ; wire estimate
.ends dac1
