* solver settings of the clocked decks (whole loop, start-up, comparator stress); mod_dc and mod_overload then
* read loop_convert.inc
* chgtol 0.05 fC in place of ngspice's 10 fC. A regenerating latch is an unstable mode exp(t gm/C); the
* trapezoidal step equation for it is singular at h = 2C/gm (20 to 40 ps here), and near metastability the
* mode's amplitude is so small that a loose charge tolerance lets the step grow to that pole, where Newton
* diverges (the kit's PSP limits no Newton step) and the run stops on a collapsed timestep. On comp_stress
* (1280 decisions within 0.5 mV) 0.1 fC stopped at two corners, 0.05 fC at one (ss_hot) and 0.01 fC at none,
* but 0.01 fC costs about 30 % more a loop cycle and put the sign-off on course for about 125 minutes
* (CI-16, stopped after 29 minutes; design notes).
* No rshunt: 1 pS on every node pulled VBDF 24.5 mV below VBD1 through the GOhm pseudo-resistor at ss_hot,
* which took 6 % off I_T1.
* pivtol 1e-18: at -40 C the off devices' conductances fall below Sparse's 1e-13 and the off-diagonal pivots fill
* the LU factors (a cycle at ss_cold cost 2.3 times tt's). Set for the clocked decks only: in every deck (CI-21) it
* moved the operating points of noise, int1_ac and the reference chain
.options method=trap reltol=1e-3 chgtol=5e-17 pivtol=1e-18
