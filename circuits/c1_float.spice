* c1_float: C1 = 7.5 pF floating, two antiparallel MIM halves so both outputs see the same plate order
.subckt c1_float P N
XC1a P N cap_cmim w=50u l=50u
XC1b N P cap_cmim w=50u l=50u
.ends c1_float
