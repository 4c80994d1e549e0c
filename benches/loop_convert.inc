* solver settings of mod_dc and mod_overload, read after loop_solver.inc. ngspice bounds a charge's truncation
* error by reltol x max(|q|, chgtol); reltol 2e-3 with chgtol 0.025 fC keeps loop_solver.inc's floor for a small
* charge (5e-20 C) and doubles the bound for the rest. mod_dc's first 1.5 us at tt take 22 % fewer Newton
* iterations (68.3k against 87.7k; design notes, "Sign-off cost: the loop decks' relative tolerance"). The
* start-up deck keeps loop_solver.inc's settings: with these it stopped on a collapsed timestep at ss_hot
* (0.93 us) and ff_cold (0.86 us), during the supply ramp that holds v2 near balance (CI-22), and under KLU at
* tt (0.83 us) and ff_cold (0.89 us; revision 8). mod_overload with these settings read the recovery of
* loop_solver.inc's (5, 20, 2 and 1 cycles at tt, ss_cold, ss_hot and ff_cold; revision 8). The comparator's decks
* (comp_regen, comp_stress) and mod_tone keep loop_solver.inc's.
.options reltol=2e-3 chgtol=2.5e-17
