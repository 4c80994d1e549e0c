* C1 = 3.64 pF floating: two anti-parallel MIM halves, so both outputs see the same plate order
.subckt c1_float P N
XC1a P N cap_cmim w=34.8u l=34.8u
XC1b N P cap_cmim w=34.8u l=34.8u
.ends c1_float
