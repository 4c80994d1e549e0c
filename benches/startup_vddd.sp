* startup_vddd: start-up with VDDD arriving 5 us after VDDA; trim_ls holds code 8 until then
.param tvddd=5u
.include benches/startup_loop.inc
* trtol 7 (ngspice's default) in place of the start-up deck's 3: with 3 this case stopped on a collapsed timestep
* at ss_cold 0.69 us into the ramp (trouble with node ibias) as the comparator and clock buffer began to switch,
* and it stopped too (at ss_cold or ff_cold, 0.7 to 2.7 us) without KLU, with gear, with vntol 10 uV and with
* the IBIAS pad behind 100 Ohm
.options trtol=7
.end
