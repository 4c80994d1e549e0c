* pair and tail, for the finger merge test
.subckt pair VDD VSS INP INN OUTP OUTN
XM1 OUTP INP T VSS sg13_hv_nmos w=20u l=1u ng=2
XM2 OUTN INN T VSS sg13_hv_nmos w=10u l=1u
XT1 T BIAS VSS VSS sg13_hv_nmos w=4u l=2u
XT2 T BIAS VSS VSS sg13_hv_nmos w=4u l=2u
XC1 OUTP OUTN cap_cmim w=5u l=5u
XRT T VSS VSS rppd w=1u l=2u
XRB0a VDD BT_1 VSS rppd w=1u l=20u
XRB0b BT_1 BIAS VSS rppd w=1u l=20u
.ends pair
