* C2 = 1.90 pF floating (two anti-parallel halves) with the loop-delay zero Rz = 8.2 kOhm split around it:
* Rz Gm2 = 0.80 at code 8 (0.61 with 6.2 kOhm left the loop on the edge of bursts at ff_cold; design notes)
.subckt c2_rz P N VSSA
XRzp P ZP VSSA rppd w=1u l=15.66u
XC2a ZP ZN cap_cmim w=25u l=25u
XC2b ZN ZP cap_cmim w=25u l=25u
XRzn ZN N VSSA rppd w=1u l=15.66u
.ends c2_rz
