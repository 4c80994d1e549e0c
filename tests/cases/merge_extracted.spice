* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUTP OUTN
X0 OUTP INP t VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 t INP OUTP VSS sg13_hv_nmos ad=1.9p pd=10.38u as=2.5p ps=12u w=10u l=1u pre_layout=0
X2 OUTN INN t VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X3 t bias VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X4 VSS bias t VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X5 OUTP OUTN cap_cmim l=5u w=5u
X6 t VSS VSS rppd l=2u w=1u b=0
X7 VDD net_5_0 VSS rppd l=20u w=1u b=0
X8 bias net_5_0 VSS rppd l=20u w=1u b=0
X9 VSS VSS VSS rppd l=2u w=1u b=0
Cw0 OUTP OUTN 1.5e-15
Cw1 t VSS 2.25e-15
Cw2 VSS net_1_2 4e-15
Cw3 OUTP net_1_2 1e-16
Cw4 net_1_2 net_6_n2_5 2e-17
Cw5 VDD net_1_2 6e-17
Cw6 VSS net_6_n2_5 4e-15
Cw7 net_3_9 VSS 1e-15
Cw8 OUTN net_8_9 2e-17
Rfloat0 net_1_2 0 1e15
Rfloat1 net_3_9 0 1e15
Rfloat2 net_6_n2_5 0 1e15
Rfloat3 net_8_9 0 1e15
.ends pair
