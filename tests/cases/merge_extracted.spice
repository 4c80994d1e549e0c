* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUTP OUTN
X0 OUTP INP t VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X1 t INP OUTP VSS sg13_hv_nmos ad=1.9p pd=10.38u as=2.5p ps=12u w=10u l=1u pre_layout=0
X2 OUTN INN t VSS sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=1u pre_layout=0
X3 t bias VSS VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X4 VSS bias t VSS sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X5 OUTP OUTN cap_cmim l=5u w=5u
X6 t VSS VSS rppd l=2u w=1u b=0
Cw0 OUTP OUTN 1.5e-15
Cw1 t VSS 2.25e-15
.ends pair
