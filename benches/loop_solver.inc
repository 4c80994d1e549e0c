* solver settings of the clocked decks (whole loop, start-up, comparator stress)
* chgtol 0.1 fC in place of ngspice's 10 fC: the default lets a latch node of a few fF move by volts within
* one step's error budget, so the step control steps across a regeneration, Newton diverges there (the kit's
* PSP limits no Newton step) and the run stops on a collapsed timestep. rshunt only anchors floating nodes.
.options method=trap reltol=1e-3 rshunt=1e12 chgtol=1e-16
