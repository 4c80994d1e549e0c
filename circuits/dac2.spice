* DAC2 cell: 2 cascoded, degenerated NMOS units (10 uA) steered by D/DB (NRZ).
.subckt dac2 VDDA VSSA OUTP OUTN D DB VBD VBC
* tail: 2 units of 5 uA, as the vtoi reference leg; the units share one source node
XR0 S VSSA VSSA rppd w=0.5u l=115u  ; 60 kOhm each: 0.3 V degeneration, low noise and mismatch
XR1 S VSSA VSSA rppd w=0.5u l=115u
XT X VBD S VSSA sg13_hv_nmos w=16u l=2u ng=2  ; 2 fingers of the 8u/2u tail unit
XC CS VBC X VSSA sg13_hv_nmos w=16u l=1u ng=2  ; cascode, 2 fingers of 8u/1u: holds the tail off the switch node

* current switches
XSP OUTP D CS VSSA sg13_hv_nmos w=2u l=0.45u  ; D high: tail from OUTP, small drop at VDDA gate drive
XSN OUTN DB CS VSSA sg13_hv_nmos w=2u l=0.45u  ; DB high: tail from OUTN
* wire estimates
CW_CS CS VSSA 5f  ; wire estimate, switch node across the units
CW_VBD VBD VSSA 5f  ; wire estimate
CW_VBC VBC VSSA 5f  ; wire estimate
.ends dac2
