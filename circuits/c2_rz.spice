* C2 = 1.90 pF floating (two anti-parallel halves) with the loop-delay zero Rz = 6.2 kOhm split around it
.subckt c2_rz P N VSSA
XRzp P ZP VSSA rppd w=1u l=11.93u
XC2a ZP ZN cap_cmim w=25u l=25u
XC2b ZN ZP cap_cmim w=25u l=25u
XRzn ZN N VSSA rppd w=1u l=11.93u
.ends c2_rz
