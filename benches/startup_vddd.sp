* startup_vddd: start-up with VDDD arriving 5 us after VDDA; trim_ls holds code 8 until then
.param tvddd=5u
.include benches/startup_loop.inc
.end
