* startup: VDDA ramp, settling of the DAC reference current and both output common modes
.param tvddd=0
.include benches/startup_loop.inc
.end
