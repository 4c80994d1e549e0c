* solver settings of the clocked decks (whole loop, start-up, comparator stress)
* chgtol 0.1 fC in place of ngspice's 10 fC: the default lets a latch node of a few fF move by volts within
* one step's error budget, so the step control steps across a regeneration, Newton diverges there (the kit's
* PSP limits no Newton step) and the run stops on a collapsed timestep.
* No rshunt: 1 pS on every node pulled VBDF 24.5 mV below VBD1 through the GOhm pseudo-resistor at ss_hot,
* which took 6 % off I_T1.
.options method=trap reltol=1e-3 chgtol=1e-16
