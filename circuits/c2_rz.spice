* C2 = 0.82 pF floating (two anti-parallel halves) with the loop-delay zero Rz = 13 kOhm split around it
.subckt c2_rz P N VSSA
XRzp P ZP VSSA rppd w=1u l=25u
XC2a ZP ZN cap_cmim w=16.5u l=16.5u
XC2b ZN ZP cap_cmim w=16.5u l=16.5u
XRzn ZN N VSSA rppd w=1u l=25u
.ends c2_rz
