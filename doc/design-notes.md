# Design notes

Short records of what failed while the first cut was built, with the cause and the fix. Figures name the bench
and corner; all are schematic runs.

## Input integrator (int1_core)

- **Pair degeneration undersized.** The CMFB1 sense-pair resistors came out at 7.8 kOhm instead of 60 kOhm because
  the rppd sheet figures for w = 1 um and w = 2 um were mixed up, and the CM loop crossed over near 50 MHz. Fixed
  with l = 230 um at w = 1 um.
- **CM loop broken at the wrong point.** Breaking the CMFB1 loop at the load gates (node X) gave a right-half-plane
  pole, because the Miller capacitors close a local positive loop from X through the outputs and the sense pair
  back to X. The loop is now broken in series with the two sense gates, where the opened loop is stable; a Tian
  run in a scratch deck agreed (5.13 MHz and 77.3 deg against 5.20 MHz and 76.4 deg).
- **Low-gain CMFB rejected.** The load current follows VREF/Rrep and moves by about 7 uA over the trim range, so a
  diode-loaded CMFB would leave about 0.1 V of output CM error. CMFB1 is a high-gain amplifier with Miller
  compensation on X.
- **Outputs held on the bias divider.** Holding OUTP/OUTN on the bias cell's VCM1 node in a DC bench loaded the
  divider and VCM1 read 2.6 V. Benches hold the outputs on their own source at 0.3 vdd.

## Second integrator and comparator

- **Comparator hysteresis.** A NAND SR latch hung directly on the StrongARM outputs loaded them differently in its
  two states, and the comparator stuck low for inputs from +10 uV to +10 mV. Equal inverters now buffer SAN and SAP
  and drive a NOR SR latch.
- **CMFB2 phase margin.** 54 deg with slow load-gate lines (l = 4 um); 72 deg at l = 2 um. With DAC2 attached the
  margin fell to 57 deg (the Y diode at 5 uA); 10 uA tails and a 4-unit Y diode with a 1:1 mirror give 66 to 68 deg
  at every corner (cmfb2_stb).
- **CM error without DAC2.** A proportional CMFB settles 210 mV high when its loads carry the 5 uA per side that
  DAC2 would take. The cmfb2_stb bench carries the real DAC2 (and vtoi, int1_core), which brings the error to
  4.9 mV at tt.
- **Gm_r low.** The resonator PMOS at 2 uA (w = 10 um) had 1/gm of 37 kOhm, not 25 kOhm, and Gm_r came out at
  3.35 uS. w = 20 um and Rr = 252 kOhm give 3.54 uS (int2_dc, tt).
- **comp_edge stopped on a timestep.** tstep 2 ps, tmax 5 ps stopped at the clock breakpoints; gear with tstep 5 ps,
  tmax 10 ps runs.
- **uic start in a mismatch sample.** One comp_offset sample failed at t = 0 with uic (an inconsistent start on
  dout_buf); the deck drops uic and lets .ic act through the operating point.
- **Probe parameter named pi.** It shadowed ngspice's constant and moved the printed phase margin by 0.7 deg;
  renamed.

## Reference, DACs and trim

- **IQ 6 % low.** The plain diode at the IQ mirror input ran at Vds 0.68 V against 0.18 V at the sink (14.24 uA
  instead of 15.13 uA). A cascode on the input side matches the two; the ratio is now 0.7498 (vtoi_dc, tt).
- **Bias-line kickback.** DAC switching rippled VBC by 13.6 mV and VBD by 2.3 mV peak to peak; 1.9 pF on each
  line brings this to 2.2 mV and 0.1 mV.
- **vdd inside .control.** Deck parameters are not visible in .control; they are passed with .csparam.

## Whole loop (mod_dc, startup, noise)

- **Run time.** The first whole-loop transient ran 7.2 us in about 25 minutes at reltol 1e-4. Three changes
  brought it near 5 minutes: the trim decoder rewritten with 2-bit predecoders (200 to 152 MOS devices; the
  decoder alone had doubled the run time), repeated DAC and reference units merged into multi-finger devices with
  their degeneration resistors in parallel (same unit geometry, the same vfs_ratio to five digits), and the
  default reltol of 1e-3 with KLU in the two long decks.
- **Operating point.** With .ic on the SR latch and the retiming latch the transient operating point failed to
  converge (gmin and source stepping both failed), and without any hint the latches settled metastable. With D
  static the DC solution has both integrators railed, which is what makes it hard. mod_dc gives the latches, the
  integrator outputs, VCMI and REPT a .nodeset; the first clock edge sets the latches, 50 cycles before the first
  counted bit. With the latch hints alone two of the five mismatch samples at tt found no operating point; with
  all the hints the five give 0.6175 to 0.6225.
- **Start-up dead-state check too tight.** The startup deck first required both output CMs within 30 mV of
  VCM1 and VCM2 for the intended state, and at ss_hot CMFB2's static error (40 mV) printed the failing figure
  although the circuit had started. A stuck CM loop sits near a rail, so the check is now 0.1 V; the CMFB static
  error is a separate matter for the corners.
- **Timestep collapse.** Long transients stopped with "timestep too small" 0.8 to 1.1 ns after a rising clock
  edge, while the SR latch flips, always naming node ibias. ibias is only the first free node in the node list:
  neither a series resistor at the pin, a MOS instead of a MIM filter capacitor, merged diode units, looser
  abstol or vntol, damped trapezoidal steps, nor 1 nS on every node (rshunt) removed it; each moved the failure
  to another cycle. The cause is not found. Gear integration with steps of at most 0.5 ns (mod_dc, reltol 1e-3)
  and at most 1.5 ns (startup, reltol 2e-3) are the settings under which the runs completed at all four corners;
  startup with 3 ns steps stopped at ss_cold and ff_cold, with 1 ns at tt, and with reltol 3e-3 at ss_hot and
  ff_cold. A run that stops gives no figure and its row stays pending. The IBN filter capacitor is now a MOS gate
  capacitor and the IBIAS diode one two-finger device, changes made during this search.
- **Noise 111 uVrms at tt.** The noise deck holds D high, so the whole DAC1 current and its low-frequency noise land
  on one side. The V-to-I chain that sets that current dominates the .noise contributions (the PMOS mirror pair
  about half of the output noise power, then Rrep, the op-amp input pair and the reference-leg resistors), because
  a reference at I_T1/4 with 0.3 V of degeneration adds about ten times the noise power of R1 for each device in
  the chain. The split printed by the noise deck at tt: reference 103.9 uV, DAC1 20.8, R1 20.5, loads 17.6, the
  rest 21.4; without the reference the total would be 40 uV. A filter on the DAC gate line cannot take it out
  on chip (the in-band kT/C of any such filter, times the tail's Gm R1 of 2.3, stays above 15 uV below about
  100 pF), so the fix is in the reference itself or in how the row is measured. Not fixed in this first cut; the
  noise row is pending.
- **Loop-filter sizes copied into benches.** C1, C2 and Rz were written out again in seven decks, and the
  cmfb2_stb deck still held an earlier C2 (0.9 pF, Rz halves 25.03 um) after the top moved to 0.82 pF. The
  components are now the subcircuits c1_float and c2_rz, defined once beside the top level and instantiated by
  the top and by every bench that uses them. Re-run at tt on the schematic: int1_ac, cmfb1_stb, gm1_hd3 (8
  samples), noise, startup and mod_dc (5 samples) print the same figures as before; cmfb2_stb's phase margin
  moved from 66.112 to 66.111 deg.

## Revision 2

- **Timestep collapse found in the comparator.** The "timestep too small" stops of the long transients come
  from the StrongARM alone: a deck with only the comparator, clkbuf and dout_buf, fed a ramp that keeps every
  decision within 0.5 mV, stopped after 71 cycles, and with the StrongARM and its two output inverters alone
  after 41 cycles, always 0.86 to 0.94 ns after a rising clock edge, while SAN and SAP fell together near
  1.8 V (a near-metastable decision). The failure did not move with KLU or the default sparse solver, gmin,
  itl4 = 100, rshunt, reltol looser or tighter, trapezoidal integration, or longer channels. It went away in
  every case tried (the ramp at 0.5 mV and 0.1 mV, and a 30 us sine of 2 mV) with a tighter local truncation
  error: trtol = 1 (default 7) or chgtol = 1e-16. We take it that with the default tolerance a step is accepted
  across the regeneration from which Newton can no longer converge at any step size; the loop decks now run
  with trtol = 3, which passed the same three cases and runs about 1.4 times faster than trtol = 1 (mod_dc
  over 1 us at tt: 1.2 min at 7, 1.7 at 3, 2.2 at 1). The start-up deck then stopped during the supply ramp
  (trtol 2 and 3 with reltol 2e-3 and 1.5 ns steps); with the mod_dc settings (reltol 1e-3, 0.5 ns) it ran. The earlier notes' remedies (smaller steps, KLU off) only moved the failure to another
  cycle, because small inputs to the comparator are what trigger it, and a delta-sigma loop makes them all the
  time.
- **DAC stack did not fit at code 2.** A 16u/2u tail under an 8u/0.45u switch needed 0.30 + 0.25 + 0.18 V at
  ss_hot and code 2, more than the 0.715 V low peak of v1. A 24u/2u tail and a 16u/0.45u switch (Vdsat about
  0.15 V) fit with a worst margin of 15 mV (dac_headroom, ss_hot).
- **Tail drain moved with the code.** The tail drain went from 0.39 to 0.76 V over the codes because the
  generator's PMOS copy and the mirror's diode side were in triode: the mirror cascodes shared the op-amp's
  0.6 V cascode line, which has no room for 0.3 V of degeneration. The mirror cascodes got their own 0.9 V line
  (NCM), and the switch-level generator's triode tail replica was narrowed to 1.25 times the unit.
- **Switch-level generator started dead.** With the fifth reference unit's cascode gate on VBC, which that unit
  itself feeds, tt and ss_cold settled with no current. The cascode now takes the op-amp's NCN line.
- **DAC units at 2.5 times their current.** With only the DAC units moved to 24 kOhm, the reference leg at
  60 kOhm per unit set a gate voltage that made each DAC unit carry about 2.5 times its share. The reference leg
  is built from the same unit as the DACs, so the two cannot drift apart again.
- **Gm1 current rises towards 100 MHz.** The transfer from the input to the output current rises by 2.1 to
  2.6 dB near 95 MHz with a lagging phase and no resonance up to 3 GHz; it comes from signal current lost into
  the quad's A and B nodes. The P3/P4 loop itself has a DC loop gain of -31 dB and the degeneration voltage
  follows the input without peaking, so the quad_peaking row judges that transfer. A neutralising capacitor made
  the rise worse (4 to 6 dB).
- **Boost loop of Gm2 slow.** The first boosted pair followed T/(1+T) with slow poles at the sense diode and the
  source node (52 deg of loop margin, -42 deg of Gm2 phase at 32 MHz); shorter sense devices gave 73 to 76 deg.
- **CMFB2 static error from DAC2.** With two CM-steered load units per side the CM error reached 102 mV at
  ss_hot, because DAC2's current follows VREF/Rrep while the pair and loads follow IBN. Four units bring it to
  50 mV at ss_hot and -40 mV at ff_cold.
- **ngspice traps in new decks.** A parameter named sgn clashes with the built-in function, ammeters named A...
  are read as XSPICE models, vectors made with let before a reset are gone from the next plot (carry them in set
  variables), and measures of the first run are read as tran1.x after a reset.
- **Boost loop multiplied its own noise.** The first boosted Gm2 pair read int2_uvrms 41.8 uV at tt (19.6 uV for the
  plain pair). The boost loop nulls any current at GP by moving the sense current, and the KP mirror was 3:1 down,
  so the undegenerated 10 uA devices on GP reached the output three times over (xg 21.3 uV and xgl 14.6 uV each).
  The sense current is now 10 uA (main device 30 uA, tail 80 uA), the mirror steps up 1:2, and every device that
  sets the GP and KP currents is degenerated (0.3 V in the mirror, 0.8 V in the GP source on its own PD line).
  A degenerated diode alone put a 30 MHz pole on KP; 1 pF across each mirror resistor holds KP at 1/gm above
  5 MHz. int2 now reads 12.8 uV at tt and 17.6 uV at ss_hot,
  against the 14 uV budget (R2 alone 9.1 uV and the boost devices 10.4 uV at ss_hot).
- **Boost loop margin.** With 16u/1u mirror devices the KP gates gave 56 deg at 196 MHz; 8u/0.5u and 73 fF on GP
  give 62 to 70 deg over the corners, with Gm2 lagging 22 to 30 deg at 32 MHz (boost_stb). 150 fF gave 74 deg and
  34 deg of lag at tt.
- **CMFB2 static error.** The error of a proportional CM loop against a load-current imbalance is dI/G_cm, and DAC2's
  average current follows VREF/Rrep (9.0 uA per side at ss_hot, 11.2 uA at ff_cold at code 8) while the pair and
  the loads follow IBN, so it read 49.9 and -39.9 mV. A cascode on the loads raised the loop's DC gain but left this
  error as it was, and a pair with twice the gm halved it at 47 deg of margin. An integrating path (Z) now steers a
  second load pair and the error reads -9.6 to 1.6 mV (-18.9 mV at ff_cold) at 65 to 66 deg.
- **Integrator in a held-output bench.** With the outputs held at 0.36 VDDA, Z ran to a rail, the second load pair
  fell into triode and int2_dc read a 24 dB gain at ff_cold. int2_dc now holds the outputs together and leaves
  their CM to CMFB2.
- **Gm2 R2 closer to one.** The sense device's own output conductance was most of the 4.4 % deficit. At 10 uA it
  sits near 0.983 at every corner (0.979 to 0.984 at the trimmed codes), so the gm2_r2_trim row is centred on the
  new tt value and Gm2 at tt is 97.7 uS (w2 Ts 0.405, Rz Gm2 0.61).
- **Start-up still misses at tt.** The rebuilt start-up bench reads 18.5 us at tt in CI-3 (ss_cold 3.1 us, ss_hot 3.0 us, ff_cold
  1.75 us). I_T1 and CM1 settle within 3 us; CM2 settles too (1 us means within 1 mV after 3 us), but its
  8-cycle window means carry a bit-pattern ripple of several mV, so windows keep falling more than 10 mV from the
  last one. This is the ripple that the first cut's bench could not show.
- **Where the CM2 ripple came from.** At zero input the loop idles in a pattern that repeats every seven 8-cycle
  windows, and CM2's window means (9.2 mV peak to peak at tt, 5 us of mod_dc at vin = 0) followed the number of
  transitions in each window at +2.7 mV a transition. Each DAC1 edge steps v1's common mode, and Gm2's tail node
  T must follow it, but T carried the wells of all 32 R2 tap switches, and an off switch's gate (at VDDA) over a
  well at T is full oxide capacitance, about 0.7 pF each. The charge for every step was taken from the pair's
  output current. The wells now sit on VDDA, which halved the ripple (4.9 mV), and the switches are 500u wide to
  buy back the body effect in their on-resistance (Gm2 R2 read 0.9758 at ss_hot with 300u on VDDA, against
  0.9754 at the row's low end). Neither the DAC2 gate fix nor the smaller comparator pair moved the ripple.
- **Comparator kick on the second integrator.** Waveforms of mod_dc at tt showed V2P and V2N jumping together
  by 170 mV at every clock edge: the StrongARM input pair (10u/1u) draws its channel charge from them when the
  tail turns on and returns it at reset, and the only common-mode capacitance there is parasitic. CMFB2's X and
  Y nodes swung 70 mV each half cycle in answer. The pair is now 4u/0.5u, which keeps W/L and cuts the kick to
  45 mV, and the untrimmed offset rises from 2.9 to 6.9 mV sigma (comp_offset, tt), which the loop gain ahead
  of the comparator makes harmless.
- **Solver settings of the loop decks.** Under a full sign-off the start-up runs took 50 to 60 minutes and set the
  CI time. Over 1.5 us of mod_dc at tt, trapezoidal integration needed 10,141 accepted steps against 13,613 for
  gear at the same reltol 1e-3, trtol 3 and 0.5 ns (182 s against 272 s), with the same 95 decisions and v1
  within 0.4 mV. reltol 2e-3 on top was 2.0 times faster but stopped on a collapsed step at the IBIAS pin after
  4.2 us of mod_dc and 1.4 us of start-up: that pin had only the diode's gate capacitance behind an ideal
  current source. The loop decks now run trapezoidal at reltol 1e-3, and the start-up decks give the IBIAS pin
  1 pF of pad and wire.
- **Starting point on the extracted core.** With the extracted int1_core, mod_dc's initial operating point failed
  at ss_cold, ff_cold and in four of the five mismatch samples (gmin and source stepping both gave up, with
  singular-matrix warnings in int1_core's CMFB devices). The same deck converged with the core's 2,720 wiring
  capacitors removed, and with the capacitors kept but KLU off, at every corner and sample. The capacitors add
  entries that are zero at DC, and KLU's pivoting then leaves the matrix singular. mod_dc and mod_tone now use
  ngspice's default solver; the start-up decks start from zero (uic) and keep KLU. 1 pF on IBIAS did not help the
  operating point and is kept only in the start-up decks.
- **Extracted core in the loop benches.** With the extracted int1_core in saffron.toml, the first full run also
  spent more than 13 minutes in int1_dc's operating point at ss_cold and more than 20 in cmfb2_stb's at ff_cold,
  and trim_dc at tt fell back to source stepping. The loop benches went back to the schematic core until those
  operating points converge directly; the drawn core is signed off on its own meanwhile.
  A second try with mod_dc off KLU ran mod_dc at ss_cold and ff_cold on the extraction (density 0.6275 at both,
  loop-start checks met) and int1_dc and int1_ac at tt (Gm1 R1 0.995, f_u1 2.037 MHz). int1_dc at ss_cold was
  still in its operating points after 30 minutes, each of them through gmin stepping, and the noise deck put R1
  and the replica resistors under "rest" (R1's share read 0 at ss_hot). Magic names the ladder segments afresh
  and the finger merge copies resistors as they are, so the noise split and the reference_noise row cannot find
  them. The loop benches stay on the schematic core.
- **Switch-level line noise.** With the DAC gate line filtered, the reference chain still read 5.7 to 7.9 uV
  against its 5 uV row (ss_hot worst). The per-device split at ss_hot put 7.5 uV of the 7.9 uV in the
  switch-level generator: its plain PMOS pair (XGP0 4.16 uV, XUP 4.15 uV), the fifth tail unit (XRU 2.89 uV,
  XUT 1.86 uV) and the stack below it (XGRT 2.53 uV, XGT 1.30 uV). The unit current's noise develops 185 uVrms
  in band on VBH across the stack, and VBH sets the conducting switch's gate, which is the tail's cascode, so
  it reaches the input at about 0.04 V/V. The generator now ends on its own node VBHG, and VBH is taken from
  it through a second pseudo-resistor into 5 pF (pole 7 to 25 Hz), with a bypass on the same BYPB as VBDF, so
  start-up and code changes see VBH at once. The reference chain reads 1.8 to 2.0 uV over the corners.
- **DAC2 charge.** dac2_charge read 1.09 % at ss_hot. The bench split this into 0.24 % at the transitions and
  0.85 % static, but the static part was a late transition: DAC2's exchange came 2 to 5 ns after DAC1's gate
  crossing, outside the window taken around it. The 1u/8u pull-downs (8 um2 of gate, on a line with an eighth
  of DAC1's switch gates) coupled the DIP edge into the falling gate, lifting it 0.3 V above VH, and took 4 ns
  to bring it back. Both switches conducted with their common node at 0.69 V, which left the low side's switch
  about 0.2 V of drain-source voltage. Pull-downs of
  0.3u/2.4u gave 0.81 %, with the fall still slower than DAC1's; 0.3u/1.8u with 5u pull-ups follow DAC1's
  gates within 10 mV and give 0.67 % at ss_hot and 0.39 % at tt.
- **code_step stopped after the VBH filter.** With the second filter in vtoi, code_step stopped on 'timestep
  too small' at 90.8 us at ss_cold and at 90.7 us at ff_cold, at the end of the code-change pulse after the 0 to
  13 step; the waveforms up to the stop were smooth and the first step had passed. The deck now uses gear
  integration like the ref_* decks, and at ss_cold the two steps settle within 0.05 % and 0.08 %.
- **Five benches stopped in the landing run.** The landing CI of commit 8f563fa stopped in int2_dc (ss_cold and
  ff_cold), trim_dc (ff_cold), code_step (ff_cold), ref_ramp100u (tt and ff_cold) and startup_vddd (ss_cold):
  operating points that failed through gmin and source stepping, and transients that collapsed their timestep
  at a logic event (the code-change delay bits flipping, the end of the code-change pulse, the VDDD detector
  tripping, the comparator's first decisions during the ramp). The same failures came back here at the same
  times, so the runs are deterministic. The waveforms up to each stop were smooth, and the node ngspice named
  (ibias, t0) was never the one moving. Each change below was checked on the failing case and then on every
  corner of its bench.
  - int2_dc: the outputs' common mode now starts from VCM2 (a nodeset on the held node at 0.36 VDDA). Without
    it the operating point at ss_cold and code 3 failed, although a transient into code 3 from the code-8 point
    settled to a healthy state (hold2 1.0786 V, which the nodeset run reproduces). KLU moved the failure to
    ff_cold, rshunt gave NaN at tt, 100 MOhm in place of the 1 GOhm hold moved it to ff_cold's first point, and
    ngspice's transient operating point (optran) ended in a wrong state (hold2 0.057 V).
  - trim_dc: KLU.
  - code_step: reltol 1e-3 with vntol 10 uV (ngspice's default is 1 uV). At ff_cold it still stopped at 90.7
    us, or earlier, with KLU, trap, reltol 1e-3 alone, abstol 1e-9, steps of at most 100 ns, a 1 pF pad on
    IBIAS, or an ideal resistor in place of the IBN filter's rppd.
  - ref_* (reduced reference deck): the bias source's 1 pF pad now sits behind 100 Ohm of wire instead of on
    the pin. With it on the pin the 100 us ramp stopped at tt (VDDA 1.1 V) and at ff_cold (1.27 V); at ff_cold
    it still did with KLU or with vntol 10 uV, and the 1 ms ramp stopped there too at the same VDDA with vntol.
    The twelve ref runs settle at once (0 us) at all four corners.
  - startup_vddd: trtol 7 (ngspice's default) in place of the start-up deck's 3. It stopped at 0.7 to 2.7 us
    (ss_cold or ff_cold) without KLU, with gear, with vntol 10 uV and with the IBIAS pad behind 100 Ohm; the
    last made the plain start-up stop at three corners, so that deck keeps the pad on the pin. Both corners
    now settle (3.625 us at ss_cold, 3.0 us at ff_cold).
  - startup at ss_hot: CI-7 found it stopped at 0.673 us into the ramp (trouble with node ibias) on the deck
    that runs at the other three corners. trtol 7 gets ss_hot through (3.75 us to settle) but stops tt, ss_cold
    and ff_cold at 1.0 to 2.3 us, so no setting tried runs all four; the row is pending with its attempts.
  These settings were found by trial and are fragile: a change in a circuit can bring a stop back, and CI then
  fails on it rather than passing it by.
- **A runt on CHG at the end of a three-bit code change.** In code_step at ff_cold (the run with the settings
  above) CHG falls at 90.709 us at the end of the pulse after the 0 to 13 step, rises again at 90.715 us and
  falls at 90.718 us: a 7 ns runt that turns the bypass on and off once more. The three delayed bits' copies
  fall within nanoseconds of each other, and CHG's NAND, fed by the slowly rising EQ of the last of them, kicks
  that input back through its gate capacitance as it switches. The steps from 15 to 2 and from 2 to 0 and all
  three steps at ss_cold give one clean pulse each. This is where the collapsed timesteps of code_step sat. The
  step's I_T1 error from 10 us on still reads 0.057 % at ff_cold (1 % allowed). Not fixed: the delay inverters after the 4 pF
  ramps want hysteresis, so that EQ switches sharply. A first try, each delay inverter replaced by a six-device
  Schmitt trigger (2u/1u pairs, 1u and 0.5u feedback devices) in a scratch copy, made code_step at ff_cold stop
  earlier, at 11.24 us, as the first pulse's delayed bits flipped (CHG still high): the collapsed timesteps
  follow the delayed bits' flips, whatever the gate that makes them.
  The redesigned block (see "Trim decoder with fewer devices") gives one pulse per change at tt, ss_cold and
  ff_cold, and code_step runs with no solver options.
- **Loop delay longer than planned.** The loop was designed for a delay of 0.55 Ts with Rz Gm2 = 0.6. A fit of v1's
  change over each period to the bits before and after the DAC edge (tools/loop_fit.py on mod_dc's waveforms)
  puts the DAC edge at 0.65 Ts at ss_cold and 0.60 Ts at ff_cold. The retiming latch accounts for 0.535 Ts
  (Ts/2 plus 0.55 ns from the falling clock edge to the D/DB crossing in comp_edge), and the low-swing DAC
  drive adds the rest, about 1.5 ns. The v2 waveform agrees: averaged over the periods in which the bit
  changes, v2 first moves about 35 mV the wrong way between the falling edge and the DAC edge, then steps by
  Rz I_T2 within about 2 ns. In the loop's equations (model/saffron) a delay of 0.62 to 0.66 Ts costs 2 to 4 dB
  of SQNR at Rz Gm2 = 0.6, and Rz Gm2 = 0.8 brings it back to about 58.7 dB on 2^16 bits (four tone bins and
  three phases averaged). With the circuit's own coefficients at tt (f_u1 from int1_ac, w2 Ts, Rz Gm2, V_FS2 and
  Gm_r from int2_dc) the equations give 60.6 dB on the tone run's 4096 bits at a delay of 0.535 Ts, 57.0 dB at
  0.60 Ts and 53.0 dB at 0.65 Ts.
- **Rz raised in a copy, not kept.** A copy with Rz = 8.2 kOhm (rppd halves of 15.66 um, Rz Gm2 0.799 in int2_dc
  at tt) raised the transition density at +0.25 FS from 0.37 to 0.50 at ff_cold and read 0.59 at tt (mod_dc),
  with the density and loop-start checks met at tt, ff_cold and ss_cold at code 15 (the last ran to the end).
  The fitted delay at tt was 0.64 Ts. code_step at ff_cold and cmfb2_stb at ss_cold were unchanged. But the
  start-up deck at tt stopped at 2.68 us (trouble with node ibn) and startup_vddd at ss_cold at 8.74 us
  (ibias), both of which ran before, so Rz stays at 6.2 kOhm until the start-up decks run on their own merits.
  In the same copy, with IBN's 1.65 pF MOS gate capacitor replaced by a 1.63 pF cap_cmim, the start-up deck at tt
  ran past the stop. The kit notes that SG13G2's MOS models often stop this way; the MOS capacitors on IBN, VBDF
  and VBH are candidates.

## Range crossings and end codes

- **Solver stop at ss_cold and code 15.** mod_dc at ss_cold with code 15 stopped on "timestep too small" 36 ns
  into the run, with trouble at node ibias. Over the first 60 ns IBIAS sits at 1.1258 V and VCMI at 0.640 V
  without a step, and the same deck ran past that point with KLU off or with trtol 7. A copy with KLU off ran all
  508 cycles (density 0.6275, 2.02 mW), so we take it for a failure of the loop decks' solver settings, not of
  the circuit. Not fixed: KLU and trtol 3 are set for every loop deck, and the earlier notes show that trtol 7
  brings back the StrongARM stop.
- **Loop start at code 0.** At code 0 the second integrator's CM still moves by 13.7 mV (ss_cold) and 59.5 mV
  (ff_cold) between cycle 100 and cycle 500, and at ff_cold |v1| reaches 0.69 V before the first counted bit,
  while the density holds. The cause is not found yet.
  Found in revision 5 (make codes on 1685761, Rz 8.2 kOhm, extracted core): at ff_cold and code 0 the loop is not
  slow to start but swings in bursts of about 12 periods, up to 0.83 V differential on v1 and 1.03 V on v2 over
  the whole run (50-cycle windows), as at code 8 with Rz 6.2 kOhm (Solver stops found, revision 5). Code 0 is
  the end of the trim range with the highest Gm (each step about 4 %, so Gm1 and Gm2 about 1.37 times code
  8's) at the corner with the shortest time constants: w1 Ts 0.342 (tools/loop_fit.py on the run), 1.7 times
  the design value. The loop's equations with ff_cold's coefficients scaled so (Rz Gm2 1.09, as a fixed Rz
  gives there) peak at 0.757 V over 400 cycles. With Rz 8.2 kOhm the figures moved from 64.37 to 11.58 mV
  (CM2) and 0.687 to 0.527 V (v1), both still missed. ff_cold trims to about code 13, so no trimmed part runs here; the row stays pending.
- **Crossing ss_bcs.** With ss devices and bcs passives at 3.0 V and -40 C, int2_dc and trim_dc find no
  operating point, the noise deck's bias is broken (a device 0.64 V out of saturation) and the quad's input
  margin is -4.3 mV at VCMI 0.554 V. Not diagnosed yet. On the redesigned trim_ls, and without KLU, trim_dc runs at ss_bcs and
  decodes every code; the old block was not run again there, so which of the two made the difference is open.
- **DAC1 switch at ff hot and 3.0 V.** dac_headroom reads -0.4 mV on DAC1's switch at code 2 (221.5 uA) at ff,
  85 C, 3.0 V with bcs passives. The stack was sized at ss_hot and code 2. Not fixed.

## Layout (int1_core)

- **Kit cells placed on their side.** The first script placed PCells with `DTrans(x, y)`. KLayout reads two numbers
  there as a rotation code and a mirror flag, so every tie cell sat at the origin turned by 90 deg. Magic then found
  a 70 nm PMOS in a pilot cell, with its drain, gate and source shorted. Instances are now placed with
  `DTrans(DVector(x, y))`.
- **Latch-up reach.** With one well tie at one end of a device, the far fingers of the 480 um tap switches, the
  quad devices and the CMFB1 current-source well were more than 20 um from an n-well tie (LU.a), and ML1 and ML2
  were as far from a substrate tie (LU.b). Every such device or well now has a tie at each end.
- **Substrate tie at the thick-oxide edge.** The ties beside the Rrep switches were 0.2 um from the edge of their
  ThickGateOx cover, against 0.27 um (TGO.b). They moved out by 0.4 um.
- **Two drops on one Metal3 track.** When the quad columns grew, an upper-row pin (SN) landed on the same x as the
  drop of a VSSA rail from the array. The drops joined SN to VSSA, and LVS reported the nets SP, SN and RT15 as
  unmatched. The script now checks every Metal3 drop against the others, picks a free x for the array's feeds
  and rails, and stops on any conflict that is left.
- **Device probes lost on the extracted core.** int1_dc and int1_ac read quad and load quantities by device name
  (`@n.xint1.xp1.nsg13_hv_pmos[ids]`, `[vdss]`, `@n.xint1.xml1...`). Magic extracts every finger as its own device
  and renumbers them, so these names are gone once the core runs extracted. At tt int1_dc, int1_ac, quad_stb and noise
  were voided (the logs still printed fu1_mhz = 2.03704 and vn_uvrms = 32.0939). The benches now simulate our own
  netlist (`make extract`). tools/merge_fingers.py takes Magic's, joins the fingers that share model, l, gate,
  bulk and the drain/source pair into one device with w, as, ad, ps and pd summed and ng set to the finger count,
  and gives it the schematic instance's name. Every capacitor and resistor is copied as it is. The 1,304 fingers
  become the schematic's 84 devices, and netgen matches the result to the schematic uniquely. At tt gm1_hd3 reads
  -72.11 dBc and fu1 2.037 MHz, as on Magic's netlist. The first 1 us of mod_dc at tt takes 207 s on one thread
  with the merged core and 178 s with the schematic core. With Magic's netlist the same deck had reached only
  9.3 ns after 12 minutes, with steps of 10 to 20 ps.
- **Extraction of the configuration that uses it.** Once saffron.toml names the merged netlist as int1_core's
  extraction, `signoff extract signoff/saffron.toml int1_core` writes that netlist back into build/extracted, not
  Magic's. The merge would then read its own output, and on a fresh clone it has nothing to read. `make extract`
  takes Magic's netlist through signoff/int1_core.toml, which stays on Magic's extraction.

## Sign-off time and the start-up solver (revision 3)

- **CI over its time.** The landing run of revision 3's first commit did not finish within the project CI's 7200 s: the drawn
  core's configuration (1326 s, four core_hd3 runs on eight cores) ran before the loop's, whose spec section took
  4489 s, and the loop's planted fault (dac_charge again at four corners) had not ended. dac_charge ran gear at the
  sign-off reltol of 1e-4 with steps of at most 10 ps over 24 clock cycles; at reltol 1e-3 and 50 ps it gives
  0.3781 % against 0.3769 % (DAC1) and 0.3936 % against 0.3926 % (DAC2) at tt, in 113 s against 169 s for
  1e-4 at 50 ps on the same loaded machine, and the planted rail-to-rail drive still reads 100 % at tt. .ci/run
  again starts both configurations at once, so the core's four runs share the cores with the loop's.
- **Start-up solver, fourth round.** Each of these stopped on a collapsed timestep ("trouble with node ibias")
  at one or more of the six start-up cases (startup at four corners, startup_vddd at ss_cold and ff_cold):
  reltol 5e-3 with vntol 50 uV and abstol 10 pA (ss_cold and ss_hot settled, 3.625 and 3.75 us; tt and ff_cold
  stopped at 1.8 and 1.1 us, startup_vddd at 6.2 and 1.1 us); the same with 2 fF wire-load estimates on the
  comparator's fourteen internal nodes (stopped in all five cases run, 0.4 to 7.3 us); the same without the
  estimates and with damped trapezoidal steps (xmu 0.3; stopped in all six, 0.67 to 3.4 us). On the shortest
  failing case (startup_vddd at ff_cold with the estimates, stopped at 0.41 us) trtol 1, chgtol 1e-16 and xmu 0.3
  each ran past 1.5 us, and itl4 100, gear and the default sparse solver did not. The decks keep reltol 1e-3 and
  trtol 3, under which tt, ss_cold and ff_cold (startup) and both startup_vddd cases complete; ss_hot stays
  pending.
- **Looser tolerances give a wrong loop.** mod_dc with reltol 5e-3, vntol 50 uV, abstol 10 pA and xmu 0.3 ran
  1.6 times faster over 1.5 us at tt, but over the whole deck the comparator decided one way only at every corner
  and in every mismatch sample (density 1, no transitions, start_cm2 17 to 55 mV), where the deck at reltol 1e-3
  reads 0.6275 to 0.6325. Whatever the start-up decks print under those tolerances is therefore not trusted
  either (they printed 3.625 and 3.75 us at ss_cold and ss_hot); the loop decks stay at reltol 1e-3.
- **Where the DAC edge is late (D13).** On the dac_charge deck at tt with CLKIN's falling edge as zero, D or DB
  crosses mid-supply at 0.74 to 0.91 ns (clock buffer 0.26, the comparator's CLKB 0.09, retiming latch and D
  drivers), the two DAC1 gate lines cross at 1.96 ns and DAC1's current changes sides at 2.01 to 2.07 ns: the
  edge is at 0.63 Ts, as tools/loop_fit.py finds on mod_dc (0.64 Ts), against the 0.535 Ts of the plan. At ss_hot
  the current crosses at 2.83 to 2.93 ns. Most of the extra time is in dac_drive: the input inverters rise through a
  2u PMOS, so the falling side's 32u driver PMOS stays on and holds its gate line at VH while the rising line
  climbs; the lines cross only near VH (1.16 V of a 0.69 to 1.29 V swing), on the slow end of the rising line's
  approach to VH. Doubling the driver PMOS made it later (current crossing 2.49 to 2.56 ns), because the same weak
  inverter then turns the larger device off more slowly. Inverter PMOS 8u: 1.61 to 1.63 ns with the pull-down
  at 2u/1u; inverter PMOS 16u and the pull-down at 2u/0.45u: 1.46 to 1.48 ns at tt (0.59 Ts), lines crossing at
  1.02 V, and the exchanged charge falls at every corner (DAC1 0.195, 0.215, 0.246 and 0.171 % at tt, ss_cold,
  ss_hot and ff_cold against 0.378 % at tt and 0.682 % at ss_hot now; DAC2 at most 0.545 %). This copy is not
  in the circuits yet: every loop deck (mod_dc, both start-up decks, the tone run) has to be run again on it, and
  the start-up decks have stopped on collapsed timesteps after smaller changes (Rz 8.2 kOhm). The equations give
  about 57 dB at 0.60 Ts with the circuit's other coefficients, so the Rz change is still needed on top of it.
  With this copy (a branch of revision 3 that was not kept; its CI run, CI-10, was stopped before its end) mod_dc read a density of 0.625 to 0.6325 at
  every corner and in four mismatch samples, with loop-start checks within 3.1 mV and 0.31 V, and
  tools/loop_fit.py puts the DAC edge at 0.600 Ts (tt), 0.607 (ss_cold), 0.578 (ff_cold) and 0.632 (ss_hot),
  against 0.643 and 0.651 at tt and ss_cold on the landed circuits (CI-9's mod_dc files). But in the same run
  the start-up decks stopped on collapsed timesteps in five of the six cases (startup at ss_cold 0.55 us, ff_cold 0.67 us, ss_hot
  1.33 us; startup_vddd at ss_cold 0.80 us and ff_cold 0.75 us; tt had not ended when CI-10 was stopped), where the
  landed circuits stop only at ss_hot. As with Rz 8.2 kOhm, a change at the comparator's load moves the start-up
  decks' solver stops; the faster drive waits for a start-up deck that completes.

## Sign-off time (revision 4)

- **Sparse solver in the loop decks, tried and taken out.** mod_dc cut to 1 us at tt on one thread (ngspice's
  rusage): 110.5 s with the default solver, 84.5 s with KLU, over the same 7752 timepoints (1450 of them
  rejected) and 27,547 iterations; device loading is 82.8 s of the first run (75 %), matrix factoring falls from
  16.4 to 8.1 s and solving from 5.8 to 2.6 s. On the schematic core mod_dc's operating point converges with KLU
  at all four corners and in all five mismatch samples. But over the whole deck in CI-11 the run at ss_hot
  stopped on a collapsed timestep at 1.97 us (trouble with node ibias, as in the start-up decks), so density,
  power and the loop-start rows had no figure there; without KLU the same run completes (CI-9). mod_loop.inc
  keeps the default solver. The start-up decks have used KLU since revision 2.
- **KLU in the HD3 decks fails.** With gear and KLU, core_hd3 stopped at the initial timepoint at all four corners
  and gm1_hd3 at tt ("timestep too small", singular matrix at VBD1 and in the V-to-I's pseudo-resistor); the HD3
  decks keep the default solver.
- **HD3 windows.** gm1_hd3 and core_hd3 write two whole periods of the 300 kHz tone after one period of settling,
  in place of three: 22 % less time a gm1_hd3 run, with the same figures (gm1_hd3 -67.91 dBc at ss_hot and -72.03
  at tt; core_hd3 on the extraction -67.97 dBc at ss_hot). benches/hd3.py first accepted a window within 0.01
  periods of whole periods; a window that much short of two periods read -64.63 dBc where the whole one reads
  -68.0, so it now accepts 1e-4 periods, with a test of a slightly short window and one of a second harmonic.
- **A sine clock is slower.** CLK as a 64 MHz sine through 50 Ohm in place of the 200 ps pulse: mod_dc over 1 us
  at tt took 120 s against 110.5 s; fewer accepted timepoints (4847) but more iterations each. Not used.
- **What a run costs.** One thread a run, eight runs at once on the otherwise idle machine: core_hd3 on the
  extraction 312 s (tt), 212 s (ss_hot), 681 s (ff_cold) and 903 s (ss_cold); dac_charge 354 s and int2_dc 381 s
  at ss_cold (nine operating points, each by gmin stepping); code_step 288 s (ss_cold) and 160 s (ff_cold);
  comp_offset's 16 samples 535 s together; noise 59 s and ref_ramp1m 96 s at ss_hot; the other single runs 21 to
  58 s. A loop cycle costs about 1.7 s on an idle core (1.3 s with KLU), so a mod_dc run (509 cycles) is about 15
  minutes and a start-up run (1280 cycles, KLU) about 28. The loop configuration is about 480 core-minutes on
  idle cores and the core's about 35.
- **Order of the runs.** signoff starts the runs of its spec section in the order of the rows (the locked rows
  first), on as many threads as -j gives. With -j 8 the three start-up runs that complete began about 40 minutes
  into the loop's section in CI-9, and startup_vddd (a project row, near the end) later still, so these runs set
  the end (6061 s in all). .ci/run now gives the loop's configuration -j 64, so every long transient starts at
  the beginning and the kernel shares the eight cores among the runs; a run's time-out counts wall time, which
  the sharing stretches, so both configurations set patience 3. In CI-11 (with KLU in mod_dc) the start-up runs,
  at an equal share, ended last, at about 42 CPU-minutes each after 76 minutes; the whole run took 5345 s. In
  CI-13 every run but the start-up ones was set to nice 10 (the runs' order and figures unchanged): the start-up
  runs had 68 to 80 % of a core, not all of one (nice 10 weighs a ninth of nice 0, and some fifty runs shared
  the cores with them), and ended after about 50 minutes; mod_dc's nine runs, at 5 CPU-minutes each by then,
  ended at 74 minutes, and the run took 4662 s. The loop's configuration is about 600 CPU-minutes when its runs
  share the cores (about 480 on idle cores: a loaded core does about three quarters of an idle one's work), so
  no order of its runs ends it under an hour on eight cores; only fewer or cheaper loop cycles will. In CI-13 the
  drawn core's runs, niced too, had no patience set and two of them reached signoff's 60 minutes.
- **Faster DAC drive with trtol 1.** The faster dac_drive copy of revision 3 (inverter PMOS 16u, pull-down
  2u/0.45u) with trtol 1 in the start-up decks: startup_vddd at ff_cold still stopped on a collapsed timestep, at
  1.798 us. On the same copy (schematic runs) mod_dc at tt read a density of 0.63 and 2.7095 mW with the DAC edge
  at 0.600 Ts (tools/loop_fit.py), and dac_charge read 0.1951 % and 0.3313 % (DAC1, DAC2) at tt and 0.2463 % and
  0.5445 % at ss_hot. The copy stays out of the circuits until a start-up deck completes on it.

## Extracted core in the loop configuration (revision 5)

- **Resistor bodies in Magic's netlist.** Magic writes each rppd's body as a node of its own that only capacitors
  touch (200 of them in int1_core, 0.91 of the 5.09 pF of wiring), and signoff ties every such node to ground
  by 1e15 Ohm. That conductance is below ngspice's pivot tolerance, so every operating point on the extraction
  went through gmin stepping (int1_dc at ss_cold had not finished after 30 minutes). tools/merge_fingers.py now
  folds each body onto its own resistor's two ends and drops the ties. The body is a line with its capacitance
  spread along it, so we give half of every body capacitor to each end (the pi section of that line). A
  coupling from body to body lands as four quarters, and the half that would join an end to itself is dropped.
  Each node off the resistors keeps all its capacitance. The netlist holds 4.87 pF: the 0.22 pF lost is 147 fF
  that joined the 32 shorted dummies' bodies to VSSA, 68 fF of bodies to their own ends, and 2 fF of
  body-to-body quarters on a shared end. The dummies themselves are left out, since all three of their terminals are on VSSA.
- **Which resistor a body belongs to.** Magic's SPICE netlist does not name a resistor's body, and the
  couplings do not tell it either. Taking the resistor whose two ends couple most to the body picked a
  neighbouring strip of the same four-strip segment for two of the 200 bodies (a VCMI replica strip couples
  more to VT0 than to its own upper end). Magic's .ext does name it: each `device rsubckt rppd` line gives the
  body as its gate node and then the two ends. `make extract` therefore keeps Magic's folder
  (build/magic/int1_core) and passes flat.ext and flat.spice to the merge. The ends' names are taken from the
  device cards, which Magic's netlist and signoff's extraction write in the same order (checked card by card).
  A body name is Magic's lower-left corner in signoff's form (a_21000_n26616# becomes net_105_n133_08 at
  5 nm a unit), and the merge stops if a capacitor-only node is not a body in the .ext.
- **Schematic names on the resistors.** Magic names the ladder segments afresh, so the noise split put R1 and
  Rrep under "rest". The merge now matches series chains of resistors between nodes that something other than
  a resistor touches (CT3 to CT4 is one resistor, RT0 to RT1 is four strips), by their two end nets and each
  segment's w and l within 1 %, and names each drawn strip after the schematic's (XR1C0 to XR1D15, XRREP0a
  to XRREP15d, XRVC0a to XRVC15d). Any chain that fits no schematic chain stops the merge.
- **The noise split missed Rrep on the schematic too.** benches/noise_split.py matched `xrrep` followed by
  digits only, while the schematic names the strips XRREP0a to XRREP15d, so Rrep went to "rest" on both
  netlists. The pattern now takes the strip letter. Rrep adds almost nothing to reference_noise
  (1.929 uVrms at tt on the extraction, before and after).
- **No wire estimates inside the core.** circuits/int1_core.spice never carried any. The top level's V1P and
  V1N estimates (15 fF each) are for the nets between int1_core, C1, int2 and DAC1, so they stay.
- **Gmin stepping at ss_cold on the schematic.** int1_dc's first operating point at ss_cold takes 7.9 s on one
  thread, all of it in gmin stepping: the direct Newton iteration from zero reaches NaN within a few steps
  (ngspice reports node ibias). To find the node, we gave the deck a .nodeset at the converged solution for
  every node and removed them group by group, with gmin and source stepping off. Every nodeset present:
  direct convergence in 1.4 s. Without int1_core's 349 nodes: direct (1.7 s). Without the bias cell's
  internal nodes: direct. Without IBIAS and IBN: fails (either one alone may go, since 50 kOhm joins them). Without the
  V-to-I's or trim_ls's nodes: fails. With only IBIAS and IBN set: fails. IBIAS is the bias cell's diode fed
  by the bench's 10 uA source, and at 0 V and -40 C the diode conducts nothing, so the only conductance on
  that node is the 10 MOhm beside the source and the first Newton step puts IBIAS near 100 V. The V-to-I's
  comparator and timer logic and trim_ls's level shifters and latches need a starting state as well. No node
  of int1_core is involved, so int1_core is not changed. The run logs agree: every operating point of int1_dc
  goes through gmin stepping at tt as well, on the schematic and on the extraction alike. A nodeset on IBN in the bias cell, with the V-to-I's
  and trim_ls's starting states, would let the direct iteration converge. Those cells are outside this change.

## Solver stops found (revision 5)

- **Newton divergence in the comparator.** The stops that named node ibias (or clkin, t0) were traced with a
  pass-through wrapper around the kit's PSP library (`tools/osdi_trace.c`, `make trace`), which reports every
  device evaluation that sees a node outside the supply range. On the comparator stress deck (`benches/comp_stress.sp`:
  1280 decisions within 0.5 mV of metastability, trapezoidal, reltol 1e-3, default trtol and chgtol) at ss_hot,
  the run stopped at 4.080 us: ngspice tried a 415 ps step from a point where the StrongARM was still resolving
  slowly; over the next Newton iterations the SR latch (xsr_q_na), the retiming gates and the local CLKB
  inverter reached 2e4 V, then 2e9 V, and from the 30th iteration PSP returned NaN. Every retry at a step cut by
  eight started from that NaN solution (an OSDI device has no predictor of its own; it reads the last iterate),
  so the step fell to 6e-22 s. Wild iterates are common (SAN and SAP at -70 V at 0.19 us, recovered); only the
  ones that reach PSP's overflow are fatal. The kit's PSP source has no $limit, so nothing bounds a Newton step.
- **Cause and fix.** A latch node of a few fF holds a few fC, and ngspice's default chgtol of 10 fC lets the
  truncation-error control accept a step across a regeneration with the node's whole swing inside its error
  budget; with the step near or above the regeneration time constant the implicit step equation is nearly
  singular and Newton runs away. A tighter chgtol (`benches/loop_solver.inc`, shared by every clocked deck;
  0.1 fC first, 0.01 fC now, below) keeps the step inside the regeneration. The comparator's internal nodes, dac_drive's inverters, the clock buffer and
  dout_buf now carry wiring estimates as well (5 fF on SAN and SAP, 1 to 2 fF elsewhere).
- **Settings tried on the stress deck** (with the wiring estimates; schematic; 20 us, one run a corner):

  | settings | tt | ss_cold | ss_hot | ff_cold |
  |---|---|---|---|---|
  | default (trtol 7, chgtol 10 fC) | - | - | stopped at 4.08 us | - |
  | trtol 3 (the landed loop decks' setting) | stopped at 0.42 us | stopped at 10.5 us | ran | stopped at 0.09 us |
  | trtol 2 | stopped at 0.83 us | ran | stopped at 4.47 us | stopped at 0.45 us |
  | chgtol 1 fC | - | - | stopped at 3.25 us | - |
  | chgtol 0.1 fC, rshunt 1e12 | ran | ran | ran | ran |
  | chgtol 0.1 fC, no rshunt | ran | stopped at 14.17 us | ran | stopped at 7.74 us |
  | chgtol 0.05 fC, no rshunt (the shared settings now) | ran | ran | stopped at 14.19 us | ran |
  | chgtol 0.01 fC, no rshunt | ran | ran | ran | ran |
  | chgtol 0.1 fC, itl4 4 | - | - | - | stopped at 7.735 us |

  The two stops without rshunt were traced again with the wrapper, from 14.0 us (ss_cold) and 7.6 us
  (ff_cold). At ff_cold (7.735 us) the whole StrongARM went wild within one step's first few iterations: SAN
  and SAP at -126 and +132 V on the fourth, the input pair's drains at -78 and +83 V, and from there the latch
  and SR nodes ran to hundreds of volts. At ss_cold (14.174 us) it began in the retiming latch and the SR
  latch (gates at 171 V) after about fifteen iterations at one step, and the run named node clkin. Both are
  the mechanism above; rshunt's 1 pS changes nothing physical at these nodes (their conductance is 1e-3 S
  and more), it only moved the step sequence, as KLU did.
- **Why the step lands there.** A latch that regenerates is an unstable mode, v ~ exp(t gm/C). The
  trapezoidal step turns it into (1 - h gm/2C) v(n+1) = (1 + h gm/2C) v(n), which is singular at h = 2C/gm
  (about 20 to 40 ps here: 5 to 15 fF against 0.5 to 1 mS); gear's second order has the same pole at
  h = 1.5 C/gm. Near metastability the mode's amplitude is so small that the truncation error allows steps
  of that size, and at the pole the Newton system is singular. The charge tolerance is the bound that does
  not scale with the signal, so a tighter chgtol keeps h below the pole down to a smaller amplitude. It
  lowers the chance of a stop rather than removing it: 0.1 fC stopped at ss_cold and ff_cold once rshunt was
  gone, 0.05 fC ran there and stopped at ss_hot, and 0.01 fC ran all 1280 decisions at every corner. Fewer
  Newton iterations a step do not help (itl4 4 stopped at the same time point: SAN and SAP are at +-130 V by
  the second iteration). The cost, measured on a copy of mod_dc stopped at 1 us at tt with the extracted
  core, the copies at once beside other runs on 8 cores: about 165 s of CPU at 0.1 fC (10229 time points),
  about the same at 0.05 fC (11089 points, 343 s of wall time against 374 s) and 215 s at 0.01 fC (13957
  points), 30 % more. With 0.01 fC the sign-off (CI-16, stopped after 29 minutes) was on course for about
  125 minutes: the start-up runs had 22 of about 65 CPU-minutes each and mod_dc's eight niced runs under 3 of
  about 38. The shared settings therefore take 0.05 fC. The stress deck puts every decision within 0.5 mV of
  metastability; in the loop few decisions come that near, so a stop in a loop run is rare at 0.05 fC, but it
  is not excluded. The stress deck is `make stress` (not in CI, about 20 to 25 minutes a corner).
- trtol 3 had let the loop decks run at three corners only because the loop rarely holds v2 within a millivolt
  for long; the start-up ramp does. chgtol 0.1 fC costs about a quarter more a loop cycle (mod_dc's first 1 us
  at tt: 229 s against 181 s with trtol 3, both beside other runs).
- **The loop deck's start (CI-15).** In the first sign-off run with chgtol 0.01 fC two mod_dc runs gave no
  figure. At ff_cold the transient stopped 50.7 ns in, 4 ns after the third clock edge: traced with the
  wrapper, the retiming latch and the SR latch ran to -187 and +133 V within one step. The deck's .ic held v2
  exactly balanced, so the first decisions were as near metastability as a decision can be. The .ic now puts
  v2 10 mV positive, which agrees with the latches' held one. In mismatch sample 3 at tt every
  operating-point method failed (dynamic and true gmin stepping, source stepping, the transient operating
  point) and the first time point stopped on node ibias: from the zero guess the bias diode conducts nothing,
  so the first Newton step puts IBIAS near 100 V behind the 10 MOhm source. A .nodeset of 1.1 V on IBIAS and
  IBN lets the same deck converge by dynamic gmin stepping. dac_charge's operating point failed at tt and
  ss_cold (it holds int1_core for Rrep, now the extraction), on node vbd1 as well as ibias; the IBIAS nodeset
  alone did not mend it. It now starts from the V-to-I's operating point at ss_hot (nodes near the supply taken
  from VDDA), which converged at ss_cold through the transient operating point; at tt the first run converged
  and the second, after `alterparam` and `reset` with the outputs swapped, failed from the zero guess again.
  The second run now swaps the four output sources with `alter` and no reset, so its operating point starts
  from the first run's last solution. These are the benches' starts, not the circuit. The other decks with the
  same IBIAS source found their operating points in that run (most through dynamic gmin stepping) and keep
  their start.
- **v1 at ff_cold's loop start (CI-17).** With v2 10 mV off balance at the start and chgtol 0.05 fC every
  mod_dc run converted, but at ff_cold v1 reached 0.511 V differential over cycles 92 to 100 against the
  mod_start_v1 row's 0.5 V (0.18 to 0.29 V elsewhere; density 0.62, met), so the sign-off failed on a row met
  before. The start is not the cause: after CI-17, at 0.05 fC, the balanced start read 0.5108 V at ff_cold
  (and met every row at tt, 0.2215 V, and ss_hot, 0.1671 V), and 2 mV off balance read 0.5108 V with a CM
  shift of 16.0 mV there. Cause: the loop at ff_cold and code 8 sits on the edge of a burst mode. CI-17's
  ff_cold waveform is not a slow start: over the whole run v1 and v2 swing together in bursts of about 12
  periods and up to 0.57 V (50-cycle windows from cycle 300 on peak at 0.48 to 0.57 V; at tt 0.29 to 0.38
  V), so whether cycles 92 to 100 land in a burst is chance. The circuit's own coefficients at ff_cold, code
  8 (int1_ac f_u1 2.515 MHz, int2_dc w2 Ts 0.502, Rz Gm2 0.6125, V_FS2/V_FS 0.255; tools/loop_fit.py on
  CI-17's waveform: w1 Ts 0.248, DAC edge 0.604 Ts, Gm_r/Gm1 0.034; DAC charge 0.23 %) put into the loop's
  equations (model/saffron, +0.25 FS) give the same: a 0.572 V peak over 400 cycles and 17 % of 8-cycle
  windows above 0.5 V. In the equations Rz Gm2 0.7 gives 0.459 V and 0.8 gives 0.380 V with no window above
  0.5 V; at tt's and ss_cold's coefficients 0.8 lowers the peak too (0.302 to 0.284 V, 0.252 to 0.214 V).
  The schematic core gives the same f_u1 at ff_cold (2.523 MHz), so the extraction did not move the loop;
  a run with Rz Gm2 0.61 that met the row is consistent with a window between bursts (their waveforms
  were not kept). This is the loop-delay fault of the fourth review (G3): Rz Gm2 = 0.61 was chosen for a
  DAC edge at 0.535 Ts, and the edge comes at 0.60 to 0.70 Ts.
  Fix: Rz from 6.2 to 8.2 kOhm (rppd halves of 15.66 um; int2_dc at tt: 8.178 kOhm, Rz Gm2 0.799). With it
  mod_dc at ff_cold reads 0.2274 V (50-cycle windows after cycle 50 within 0.36 to 0.47 V, no burst), 0.2478
  V at tt and 0.161 V at ss_hot, transition density 0.464, 0.619 and 0.739 (signoff sim, one corner a run,
  extracted core). The copy of revision 3 with this Rz was set aside only for start-up stops, which the
  solver settings of this revision remove: with it the start-up deck (extracted core, signoff sim, one corner a
  run) settles in 3.375 us at tt, 3.625 at ss_cold, 3.75 at ss_hot and 3.0 at ff_cold. Rz stays fixed, so
  Rz Gm2 is 0.80 at code 8 at every corner and moves with the trimmed code (H1, the next issue's).
- **rshunt moved the DAC current.** The loop decks carried rshunt = 1e12 from the first cut, 1 pS from every
  node to ground. In mod_dc the gate filter is released from the start, and 1 pS on VBDF against the GOhm
  pseudo-resistor held VBDF 24.5 mV below VBD1 at ss_hot: DAC1's tail carried 135.2 uA against 144.1 uA
  without it (mod_dc's first 2 ns at ss_hot, the same operating point otherwise), so the density rows were
  judged with a V_FS about 6 % low. The shared settings drop rshunt; mod_dc's operating point still converges
  by dynamic gmin stepping from its .ic start.
- **Workarounds taken out.** KLU and trtol 3 in the start-up decks and trtol 3 in mod_loop.inc give way to the
  shared settings; gear in mod_tone goes too. The start-up screens (3 us, chgtol 0.1 fC, no KLU) ran at tt,
  ss_cold and ss_hot, where the same deck at ngspice's defaults had stopped at ss_hot at 0.876 us.

## Sign-off cost (revision 5)

- **A loop cycle on the extraction, without KLU.** Measured beside other runs (8 to 12 ngspice runs on 8 cores),
  CPU time from ps:

  | run | chgtol | cycles | CPU | a cycle |
  |---|---|---|---|---|
  | mod_dc cut to 1 us, tt (operating point included) | 0.1 fC | 64 | about 165 s | 2.6 s |
  | the same | 0.01 fC | 64 | about 215 s | 3.4 s |
  | mod_dc, ss_cold, code 0 (make codes) | 0.1 fC | 509 | 60.4 min | 7.1 s |
  | mod_dc, ss_cold, code 15 (make codes) | 0.1 fC | 509 | 63.8 min | 7.5 s |

  The schematic loop of revision 4 took 1.7 s a cycle on an idle core. At ss_cold a cycle costs over twice what
  it costs at tt for about the same number of accepted time points (about 180 a cycle at ss_cold and 170 at
  ff_cold over the whole run, 160 at tt over the first microsecond), so the extra work is in Newton iterations
  and rejected steps a point; where they go has not been found.
- **What the revision saved and what it added.** The start-up record is 14 us in place of 20 (about 900 cycles in
  place of 1280); trim_ls has 166 MOS in place of 236 (5 to 10 % a loop cycle, above); the slow ramps, the dip,
  the late VDDD and the code steps run on the bias-chain deck (35 to 60 CPU-seconds a run in place of a
  whole-loop transient). Against this, the extraction and chgtol 0.01 fC raise the cost of every loop cycle.
- **Order of the runs.** In CI-15 mod_dc at ss_cold, at nice 10 beside the four start-up runs, had 5 CPU-minutes
  after 44 minutes and needed about 80, so that run alone would have taken CI past 120 minutes. .ci/run now
  leaves it at nice 0 with the start-up runs. In CI-17 (3b7791c, chgtol 0.05 fC) the start-up runs took 44 to
  47 CPU-minutes each, mod_dc 27 to 28 at tt, ss_hot and in the samples, 35 at ff_cold and 68 at ss_cold,
  and the other runs of the loop's configuration about 107 together; the drawn core's runs about 28 (ps
  samples every 10 s). The whole sign-off took 5172 s and 619 CPU-minutes.
- **The aim.** 45 minutes on 8 cores would need about 360 CPU-minutes in all. The loop runs alone are about
  480 (four start-up runs and nine mod_dc runs), so the aim needs cheaper loop cycles (ss_cold's cost first)
  or fewer of them; it is pending (ci_time).
- **With Rz 8.2 kOhm (CI-18).** The loop makes more transitions (transition density at +0.25 FS 0.62 against
  0.53 at tt, 0.46 against 0.36 at ff_cold, 0.74 against 0.62 at ss_hot). mod_dc at tt, ss_hot and in the
  samples took 28 to 35 CPU-minutes, at ss_cold 66 to 72 (ps samples 7 minutes apart, too coarse to say how
  much of the change the transitions cost). The whole sign-off took 5386 s and 622 CPU-minutes (CI-17: 5172 s,
  619).

## Trim decoder with fewer devices (revision 5)

trim_ls was 236 MOS devices of static logic, about a third of the CPU time of every loop run. It now has 154
MOS devices, eight rppd and eight cap_cmim, and keeps every function: four level shifters, the VDDD detector
with its code-8 default, one decoder gate per tap line and the code-change pulse CHG.

**Level shifters.** Each bit is a cross-coupled pair with two 10u NMOS pull-downs. XB is pulled down by an NMOS
on the pin, and X by an NMOS whose gate is on VDDD and whose source is on the pin, so the pin low turns it on.
This removes the VDDD inverter of each bit (eight devices). The pin driver sinks only the flip current of the
cross-coupled PMOS and the bit line's charge, a peak of 120 to 320 uA at each edge through the benches' 1 kOhm
(scratch deck of trim_ls alone), and nothing in the static state. The PMOS are 0.5u/2u rather than the old
block's 0.3u/4u, because X and XB also drive the 1.5 MOhm timer resistors: the NMOS are still about 12 times
stronger at 1.08 V and -40 C, and X and XB sag by less than 3 % while the timer capacitor charges.

**Default without VDDD.** XDN (gate on VDDD) against a 1 uA PMOS makes FORCE, which is high only when VDDD is
absent. FORCE pulls X0, X1, X2 and XB3 low through 2u NMOS, four times the shifter PMOS, so the shifters hold
code 8 from VDDA alone. FORCE drives these gates directly. The restoring inverters of the old block are not
needed, since the detector's low level is a few millivolts.

**Decoder.** Each line is a ratioed NOR4: a 0.3u/20u PMOS load (about 1 uA) with its gate on VSSA makes SEL,
and four 1u NMOS in parallel pull it down whenever a bit differs from the line's code, so only the selected
line is high. SELB comes from an inverter with a weak 0.5u/2u PMOS and a strong 4u NMOS. The first cut of this
block used a ratioed NAND4 per SELB line (four NMOS in series under the load). Its 48 stack nodes between off
devices have no DC path at all, and with them every operating point of int1_dc at ss_cold failed dynamic and
true gmin stepping and source stepping and fell back to ngspice's transient operating point (26 s for the first
one, against 9.6 s on the old block); with `.options rshunt=1e12` in a scratch copy, which gives such nodes 1 pS,
it converged in 2.4 s. The NOR has no series stack, and int1_dc at ss_cold converges by dynamic gmin stepping
again. The inverter also orders the edges: the selected SELB falls within about 0.1 us (SEL only has to reach the
low inverter threshold), while a deselected SELB rises through the weak PMOS into the 3.3 pF of tap-switch gates
in about 0.4 us, so the new tap makes before the old one breaks. The NAND4 took 0.75 to 1.4 us to deselect. The
fifteen unselected lines draw their load currents, about 15 uA in all.

**Code-change pulse.** Each of X and XB feeds a 1.5 MOhm rppd into 2.2 pF (RC about 3.3 us). A bit that has just
fallen has XB high with DX still high, and a bit that has just risen has X high with DXB still high; each such
pair of NMOS pulls CHGB low until its RC node decays to the NMOS threshold, about 1.6 RC. The RC-gated device is
the one on VSSA, so its threshold has no body effect. The pulse lasts 5.0 us (ff_cold) to 6.9 us (ss_hot): the
spread of RC and of the threshold partly cancel, because a slow corner has both a larger RC and a higher
threshold. The old design compared each bit with a copy delayed by a current-starved inverter into 4 pF and two
inverters, and fed a NAND from the slowly rising comparator output. That was the source of the 7 ns runt at the
end of the 0 to 13 step. Here CHGB has hysteresis instead: while CHG is low, XH (gate on CHG) adds about 20 uA
to the 1 uA load, so a new change must sink both, while the end of a pulse only has to give way to the 1 uA
load. Once CHG falls, XH pulls CHGB back at once. The RC nodes decay monotonically, so a pulse cannot restart.
code_step counts the pulses over its three code changes (chg_pulses).

**Wiring capacitance.** The bit lines X and XB run the length of the decoder and carry 10 fF each, FORCE 2 fF,
CHGB and CHG 5 fF each. The SELB lines' route to the two integrators belongs to the top level and is not
estimated. It adds perhaps 2 to 3 % to the 3.3 pF of gates.

**Figures** (trim_dc and code_step on the NOR4 decoder, no solver options in either deck, schematic except
int1_core's extraction among the loads):

| figure | tt | ss_cold | ss_hot | ff_cold | ss_bcs |
|---|---|---|---|---|---|
| trim_dc sel_errors, vddd_absent_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| trim_dc sel_high_min_v | 3.3 | 3.0 | 3.0 | 3.6 | 3.0 |
| trim_dc sel_low_max_v | 0.0023 | 0.0018 | 0.0019 | 0.0026 | 0.0019 |
| trim_dc sel_on_us, sel_off_us | 0.10, 0.44 | 0.10, 0.41 | 0.14, 0.60 | 0.07, 0.32 | 0.10, 0.41 |
| code_step step_15_2_err_pct | | 0.178 | | 0.080 | |
| code_step step_0_13_err_pct | | 0.080 | | 0.068 | |
| code_step chg_us, chg_pulses | | 6.06, 3 | | 5.19, 3 | |

trim_dc steps the code every 2 us, not every 1 us, because the deselect edge takes up to 1.4 us; with 1 us the
first run at tt read 15 decode errors and 2 errors without VDDD, all of them lines still rising at the sample.
The deck now also prints the worst select and deselect times (sel_on_us, sel_off_us).

**Supply current.** With VDDD present the block draws the fifteen unselected lines' loads and the detector's
1 uA: trim_idd_ua in code_step (at code 2) reads 22.5 uA at ss_cold and 39.1 uA at ff_cold (141 uW) on the NOR4
decoder. The NAND4 cut drew 12.1 and 21.2 uA, and mod_dc at tt on it read 2.7002 mW and a density of 0.6275,
against 2.6893 mW and 0.6275 in CI-13 on the old block, whose code-change delay drew about 9 uA of bias from IBN.
IBN stays in the port list but is no longer used inside.

**Solver options re-tested.**
- trim_dc ran with KLU because the default solver stopped at ff_cold as the detector tripped. On the new block
  trim_dc runs without KLU at tt, ss_cold, ss_hot and ff_cold, with gear and then with ngspice's default
  trapezoidal method, and at ss_bcs; the deck has no options left.
- code_step ran gear at reltol 1e-3 with vntol 10 uV. On the new block each of these ran to the end at ss_cold
  and ff_cold: gear at reltol 1e-3 without vntol (ff_cold 0.0112 and 0.0569 %, the same figures as with vntol;
  ss_cold 0.0487 and 0.0846 %), the default method at reltol 1e-3 (0.0178 and 0.0714 %; 0.0534 and 0.0997 %)
  and no options at all, that is trapezoidal at the sign-off reltol of 1e-4 (0.0113 and 0.0630 %; 0.0527 and
  0.0902 %). The deck has no options left.

**Crossing ss_bcs.** trim_dc found no operating point at ss_bcs on the old block (with KLU). On the new block and
the deck without KLU it runs and decodes every code (table above).

**Cost.** The loop's cells hold 507 MOS devices instead of 589. A copy of mod_dc stopped at 1 us, at tt on one
thread with the whole loop on the schematic, took these CPU times (ngspice's rusage and `time`):

| run | old block | new block |
|---|---|---|
| each copy on its own | 97.0 s | 92.1 s |
| both copies at once | 117.2 s | 105.9 s |
| timepoints (rejected) | 7752 (1450) | 8400 (1653) |
| Newton iterations | 27,547 | 30,050 |

The cost per iteration falls by 12 % and 17 % in the two pairs, as the device count predicts, but the new run
needs 9 % more iterations, so a run is only 5 to 10 % cheaper. The loop's path differs between the two (SEL
levels and the first microsecond's decisions are not bit-identical). CHG and the filter bypass stay quiet in the
new run (CHG at most 7 uV, BYPB within 0.2 mV of VDDA over the first 0.3 us), so the extra points are not the
block's doing. Whether the iteration count is lower or higher on another stretch of the loop has not been
measured; the full mod_dc at tt on the new block ran for about 13 CPU-minutes.

**After the fresh review.** A bit changed and changed back within 0.5 to 1 us ended the CHG pulse 30 to 50 ns
after the second change, because the timer node of the returning edge had charged only for the gap; with the
filter released that held I_T1 9.4 % off at tt. Each timer node now has a 2u PMOS from VDDA, gated by the opposite
bit line, so it follows its bit's rise at once and falls through the RC, and every edge gets a whole pulse.
code_step adds a rewrite 13 to 2 to 13 within 0.5 us (row code_step_toggle) and prints the bypass gate before each
judged change (row code_step_released), since the old delay timer left the filter bypassed through the later steps
and the steps then tested nothing but the bypass. A pin driven high while VDDD is absent pulled its XB low against
FORCE's low X, so that bit selected both of its values (NOR4); each pin pull-down now has a VDDD-gated NMOS in
series (20u each, the drive of one 10u). trim_dc drives T0 high after VDDD has gone and still reads code 8 at
ss_cold; without the series devices the same deck reads one error there. The block holds 166 MOS devices.

## Filter release and the bias-chain benches (revision 5)

The gate-line filter's bypass still releases 0.1 to 0.7 ms after GOOD: a timer of 5 to 8 us was designed and
simulated but is not in the circuits yet, because vtoi's operating point fails with it (below). Its copy is kept
on the branch helper-vtoi-timer-wip. These are the findings so far, all on the schematic.

- **A 5 to 8 us release alone breaks the slow ramps.** GOOD rises long before the reference has arrived on the
  100 us and 1 ms ramps, where VREF ramps with VDDA: at 48.2 us on the 100 us ramp at ss_hot (VDDA 1.45 V, VREF
  0.39 V) and at 353 us on the 1 ms ramp at ff_cold (VDDA 1.27 V, VREF 0.28 V). The pseudo-resistor cannot follow
  VBD1 upwards, because its current stays at the replica's few pA whatever the voltage across it, so a release
  a few microseconds after GOOD would hold the DAC tails near half their final current for seconds. Today's long
  delay hides this. The copy on that branch adds a drift detector, a PMOS pair on VBD1 and VBDF (160u/4u each) whose side currents are
  copied and compared with 1.02 times half the tail, so that VBDF more than about 2.5 mV from VBD1 either way holds
  GOOD low, which shorts the filter again and restarts the timer. On a DC sweep of VBDF against VBD1 it trips at
  +-2.6 mV (tt), +-2.3 mV (ss_cold), +-3.1 mV (ss_hot) and +-2.1 mV (ff_cold). After a ramp the gate can be left
  up to that far from VBD1 (about 0.6 % of I_T1) until the pseudo-resistor removes it (about 0.1 s). Our estimate of
  its random offset is 0.7 mV sigma (pair 0.35 mV, copies and threshold sources about 0.5 mV), which needs a
  mismatch run before it is trusted.
- **Timer charged through a resistor from VDDA.** Rt (910 kOhm of rppd) into 10 pF with the comparator's
  threshold at VDDA/2 from two equal rppd halves: vtoi_dc's operating point failed at ff_cold (gmin stepping,
  source stepping and the transient operating point all failed). An ideal 910 kOhm resistor failed the same
  way; a PMOS current source on the PB line in its place converged in 6 s. Not fixed.
- **Timer charged by a tenth of a mirror unit.** I_ref/40 (a 1.6u/4u copy on 300 kOhm, cascoded) into 8 pF,
  done when the capacitor passes VREF, so t = 40 Rrep Ct: the delay spreads with rppd and cap_cmim alone and
  follows the trim code as Rrep does. vtoi_dc's operating point failed at ss_cold and ff_cold with the drift
  detector, and at ss_cold without it as long as the logic nodes carried their 2 fF wire estimates; with neither
  it converged through dynamic gmin stepping. The landed vtoi needs dynamic gmin stepping at ss_cold as well
  (its direct Newton solve fails there), so the operating point is marginal already and small changes decide it.
  Nodesets on every logic node at {vdd} and itl1 1000 did not help. Not fixed: the next step is to find the
  node that diverges (ngspice's debug output on the failing case) before any option is changed.
- **The dip does not re-arm the filter.** On ref_dip GOOD stays high all through the dip to 2.6 V at tt and at
  ss_cold, so that bench shows the filter holding through a dip, not a release.
- **startup_vddd on the bias-chain deck.** The late-VDDD case now runs on ref_start.inc (1 us VDDA ramp, VDDD
  5 us later) and is judged by ref_settle.py, as the ref_* decks are. One run takes 35 s (ss_cold) and 47 s
  (ff_cold) against about 40 CPU-minutes for the whole-loop transient it replaces. Its record is 1 ms, because
  it must run past today's release by the held margin. The trtol 7 that the whole-loop deck needed does not
  apply to this deck, which keeps ref_start.inc's gear integration and IBIAS pad.
- **Record lengths.** With a release 5 to 8 us after GOOD the ref_* records could end at 130 us (100 us ramp),
  1.03 ms (1 ms ramp) and 70 us (dip) instead of 1.2, 2.2 and 1.2 ms, and startup_vddd at about 30 us. They stay
  as they are until the timer lands, because today's release comes up to 0.7 ms after GOOD.

| bench | corner | settle_us | release after GOOD (us) | release_step_pct | CPU s |
|---|---|---|---|---|---|
| startup_vddd | ss_cold | 3.5 | 496.7 | 0.040 | 35 |
| startup_vddd | ff_cold | 3.0 | 459.3 | 0.026 | 45 |
| ref_ramp100u | tt | 0 | 557.6 | 0.026 | 46 |
| ref_ramp1m | tt | 0 | 715.3 | 0.026 | 62 |
| ref_dip | tt | 0 | no release in the record | - | 38 |

### Release timer and drift re-arm (third attempt, not kept)

This version is kept on the branch vtoi-release-drift, not in the circuits: it released the filter 5 to 8 us
after the chain regulated in every case below, but it broke the noise deck's operating point at ff_cold (end of
this section). Ct (10 pF of cap_cmim) charges through Rt (910 kOhm
of rppd) from VDDA, and a PMOS comparator flips when TMC passes VDDA/2 from two rppd halves that match Rt, so
t = Rt Ct ln 2 and only rppd and cap_cmim spread it. Ct is emptied at once while GOODB is high. BYPB is
NOR(timer comparator, CHG), so a code change still closes the filter for the whole CHG pulse.

Five to eight microseconds after GOOD cannot serve the slow ramps on its own. GOOD rises while VREF is still far
from 0.8 V (48 us into the 100 us ramp at ss_hot, VREF 0.39 V; 353 us into the 1 ms ramp at ff_cold, VREF 0.28 V),
and the pseudo-resistor cannot follow VBD1 upwards after the release. We therefore kept the drift detector of the
earlier attempt (160u/4u PMOS pair on VBD1 and VBDF, each side's copy against 1.02 of half the tail). Its rising
edge, not its level, restarts the timer. DRIFT feeds Ck (0.5 pF) into K, which a 1.2 uA sink holds at ground, and
K drives an NMOS across Ct. The short that follows clears the drift, so one edge is enough. During a slow ramp the
filter is shorted and released over and over until VREF stops, and the last release leaves at most the
threshold behind. A detector whose offset exceeds its threshold only loses the re-arm, it cannot hold the bypass.

The detector needs VDDA near 2.3 V, while the chain regulates from about 1.3 V. On the 1 ms ramp at ff_cold the
first cut released at VDDA 1.44 V and VBDF fell 34 mV behind VBD1 before the detector woke up. DEAD (a quarter copy
of both sides against 0.8 of their share) now keeps GOOD low until the detector carries its current.

Every gate of the release path is ratioed, with one load and parallel inputs, so no logic node sits between two
off devices at the operating point.

**Operating point.** The level-triggered version (drift straight into GOODB) failed at tt, which had converged
before. Dynamic gmin stepping drags VBDF towards ground through the GOhm pseudo-resistor, the detector then
reports a drift, the bypass closes and the drift disappears, so the DC loop has no clean state until gmin is
near 1 pS. With the drift coupled by its edge, vtoi_dc converges by dynamic gmin stepping at tt (15 s) and at
ss_cold (31 s, where the landed circuit fell back to the transient operating point), and by source stepping at
ss_hot (first cut, 38 s). ff_cold still falls back, as it did before the change.

The landed vtoi_dc already fell back to the transient operating point at ss_cold and ff_cold before this change
(gmin and source stepping both fail). That run leaves BYPB low, so vbdf_offset there was read with the bypass
closed. The cause is not in the release logic. With trim_ls replaced by ideal selects (diagnostic copy only) the
failure stays, and dynamic gmin stepping stalls at exactly 8.83e-8 S at ff_cold with and without the drift path.
Comparing the solutions at 10 MOhm and 11.2 MOhm of rshunt (diagnostic only) shows vtoi's op-amp jumping between
states (REPT 1.02 V against 0.82 V, F1 and F2 near the tail), so a fold of the op-amp's folded-cascode branch is
the next suspect. Nodesets on the op-amp nodes did not help. Not fixed.

**Figures** (schematic, records as committed or longer):

| bench | corner | release after VDDA 90 % (us) | after GOOD (us) | release_step_pct | settle_us | CPU s |
|---|---|---|---|---|---|---|
| startup_vddd | ss_cold | 9.42 | 7.77 | 0.092 | 3.75 | 20 |
| startup_vddd | ff_cold | 6.89 | 5.46 | 0.106 | 3.25 | 19 |
| ref_ramp100u | ss_hot | 17.45 | 45.8 (re-armed) | 0.088 | 9.75 | 21 |
| ref_ramp1m | ff_cold | 102.4 | 541 (re-armed) | 0.100 | 0 | 133 |
| ref_ramp1m (1.04 ms record) | ss_cold | 98.9 | 330 (re-armed) | 0.013 | 0 | 68 |
| ref_dip | tt | no re-arm | | | 0 | 10 |

On the 1 ms ramp at ff_cold the filter was re-armed 49 times. The last release came 2.4 us after the ramp's end
and left VBDF 0.33 mV above VBD1 (I_T1 0.13 % high), which the pseudo-resistor removes in about 0.1 s. With the
first cut's 1.04 copies the threshold was near 4 mV, the ratio fell to 0.990 and ref_ramp1m missed (89.75 us).
On the 100 us ramp at ss_hot the ratio during the ramp is already 0.995 with the bypass closed, and a drift of up
to 3.2 mV before each re-arm takes it to 0.990, so settle_us is 9.75 us against the 10 us row. A lower threshold
(copies at 1.015) would give margin but has not been run.

**The dip.** GOOD stays high through the dip to 2.6 V and back on ref_dip at tt, and the detector sees no drift,
so nothing re-arms. We think this is right, because the chain keeps regulating and the held gate voltage stays
correct. Shorting the filter there would put the unfiltered chain noise and a switch step on the DACs for no
gain. A dip deep enough to lose regulation, or one that moves VBD1 by more than the threshold, still re-arms.

**Switch charge and a re-arm loop.** In code_step at ff_cold, after the 0 to 13 step, the filter was released and
re-armed every 4.5 us for the rest of the run: at each release the bypass switch's channel charge kicked VBD1 by
4.4 mV for about 0.1 us, the detector fired on that transient and restarted the timer, and I_T1 wandered by
+-0.4 %. A bypass gate that rises over about 1 us (its pull-up 0.3u/10u on PB, about 0.1 uA, in place of 1.25 uA)
lets the chain absorb the charge: one release after each change, step errors 0.20, 0.03 and 0.19 % (15 to 2, 0 to
13 and the 13-2-13 toggle) at ff_cold, and startup_vddd at ss_cold released 8.3 us after GOOD.

**In the whole loop.** The start-up bench on this version (14 us record, before the slower bypass gate) met the
startup row at ss_cold (3.75 us, release 9.43 us after VDDA reached 90 %, step 0.084 %) and ff_cold (3.25 us,
6.90 us, 0.094 %). The runs at tt and ss_hot were stopped before their end when the version was set aside.

**Why it is not kept.** The noise deck's operating point at ff_cold failed altogether on this version (dynamic and
true gmin stepping, source stepping and the transient operating point all failed), so the noise rows had no
figure there; the landed vtoi converges by dynamic gmin stepping in the same deck. The failure stayed with the
drift detector removed (its outputs held), with nodesets on every release-logic node and with chgtol 0.1 fC;
itl1 1000 with 100 gmin steps reached the transient operating point once, a state whose bypass setting depends
on how far that transient ran. The detector also raised reference_noise at ss_hot from 2.02 to 4.06 uVrms (3.55
at tt, 3.22 at ss_cold), most likely the unfiltered VBD1 coupling through the 160u/4u pair's gate capacitance onto
VBDF, and left ref_ramp100u at ss_hot at 9.75 us against 10. The records are back at their lengths for the
landed release (1.2 ms, 2.2 ms and 1.2 ms, startup_vddd 1 ms).

## Loop delay at the trimmed code (revision 6)

- **Rz and Gm_r's resistor on the trim code.** With a fixed Rz, Rz Gm2 moves as 1.04^(8-k) with the trimmed code,
  so a delay that is fixed in nanoseconds was compensated differently at every corner. Each half of Rz is now a
  ladder with the R2 ladder's ratios (4.10 kOhm at code 8, 3.00 at code 0, 5.40 at code 15), with sixteen 10u/0.45u
  NMOS tap switches on the SEL lines. Their common side is on C2's plate, behind Rz, so their capacitance adds to C2
  and not to v2. Gm_r's two 127.6 kOhm resistors became ladders as well, with 4u PMOS switches on the SELB lines to
  the tail. These taps follow R2's ratios with 12 kOhm of the pair's 1/gm counted in.
- **First cut of the Rz ladder.** On int2_dc at tt the first cut read 8.00 kOhm and 2.017 pF in place of 8.2 kOhm and
  1.90 pF. The switch's on-resistance in the loop is about 0.13 kOhm, not the 0.23 kOhm of a lone 10u device at
  0.36 VDDA. The sixteen switches put about 0.23 pF on each plate, which reads as 0.12 pF more C2. We lengthened
  the first segment by 0.1 kOhm and shrank the two MIM halves from 25u to 24.2u. int2_dc (schematic, code 8 and the
  trimmed code) now reads:

  | Corner | Rz Gm2 at code 8 | Trimmed code | Rz Gm2 there | Gm_r R2 against code 8 | C2 |
  |---|---|---|---|---|---|
  | tt | 0.8008 | 8 | 0.8008 | 1 | 1.899 pF |
  | ss_cold | 0.7962 | 3 | 0.7993 | 0.9976 | 2.075 pF |
  | ss_hot | 0.7986 | 2 | 0.8069 | 0.9894 | 2.079 pF |
  | ff_cold | 0.8035 | 13 | 0.7993 | 1.0059 | 1.719 pF |

  The fixed Rz would have given about 1.01 at ss_hot's code 2 and 0.66 at ff_cold's code 13. The new rows
  rz_gm2_trim (0.76 to 0.84) and gmr_track (0.97 to 1.03) hold both at every corner.
- **Rz Gm2 from the loop's equations.** `make ideal` (design coefficients, 37 nV/rtHz at the input, four seeds,
  2^16 bits) gives these SNDRs in dB for delays that cover the corners with the faster drive:

  | Delay (Ts) | Rz Gm2 0.6 | 0.7 | 0.8 | 0.9 |
  |---|---|---|---|---|
  | 0.58 | 58.4 to 58.9 | 57.9 to 58.4 | 57.1 to 57.6 | 56.6 to 57.5 |
  | 0.60 | 57.7 to 58.6 | 58.0 to 58.4 | 57.1 to 57.5 | 56.5 to 56.8 |
  | 0.63 | 57.5 to 58.4 | 58.3 to 59.1 | 57.9 to 58.4 | 56.3 to 57.3 |
  | 0.66 | 56.6 to 57.2 | 57.5 to 58.7 | 57.7 to 58.3 | 57.4 to 57.7 |

  0.7 is about 0.5 dB better than 0.8 over the corners' delays. But the sign-off runs every corner at code 8, and
  with ff_cold's untrimmed coefficients (w1 Ts 0.248, w2 Ts 0.502, +0.25 FS) the equations swing in bursts up to
  0.570 V on v1 with 0.7 at 0.604 Ts, against 0.458 V with 0.8 and 0.367 V with 0.9. We keep 0.8.
- **int2_dc's operating points at ss_cold.** With the Gm_r ladders in, the operating points with v2 held at
  +-10 mV failed at ss_cold (gmin and source stepping both failed, and the transient operating point that followed
  left the figures undefined). ngdebug showed a NaN on IBIAS during gmin stepping. A nodeset on IBIAS and IBN did
  not help. With the ladder's off switches removed the points converged, so the off switches' floating tap nodes
  changed the iteration path and are not a fault of the circuit. Gm2, Gm_r and the output conductance are now read
  as small signal at 1 Hz on the zero-input operating point, which converges. At tt the figures agree with the
  +-10 mV differences within 0.002 % (Gm2) and 0.05 dB (int2 gain), and the deck runs fewer operating points.

## Faster switch drive and DAC2's gate coupling (revision 6)

- **Faster drive landed.** The copy of D13 is now the circuit: the rail-to-rail inverters' PMOS is 16u (was 2u)
  and DAC1's gate-line pull-downs are 2u/0.45u (were 1u/1u). The solver stops that held it back are gone with the
  loop solver of revision 5. On dac_charge the DAC1 current now changes sides 1.53 to 1.55 ns after CLKIN falls at
  tt (0.60 Ts after the sampling edge), 1.63 to 1.65 ns at ss_cold, 2.01 to 2.04 ns at ss_hot and 1.20 to 1.21 ns
  at ff_cold, against 2.01 to 2.07 ns at tt and 2.83 to 2.93 ns at ss_hot before. The exchanged charge fell at
  every corner (table below).
- **DAC2's step on v2 (review G4).** A rising switch gate pushes its output up through the overlap capacitance
  and the channel's drain share, and the falling one pulls the other output down. The charge lands on C2 and
  stays there until the lines swap again, so v2 moves towards the bit just decided by 4 % of Rz I_T2 (6 mV at
  tt, benches/v2_step.sp), a hysteresis. The faster drive alone left it where it was at tt, because it
  depends on the lines' levels, not on their edges. Each output now carries a dummy switch whose gate is
  on the opposite line and whose drain and source are both on the output, so it never conducts. It sees only
  overlap, so it must be wider than the switch: 32u took half of the step away, 64u left 0.5 %, and 72u (2.25
  times the switch) leaves about 0.1 %.
- **Dummies slowed DAC2's lines.** With the dummies on DAC2's 5u and 0.3u/1.8u drivers, the DAC2 current crossed
  2.31 ns after CLKIN at tt (1.80 ns without them, DAC1 1.51 ns) and dac2_charge read 1.087 % at ss_hot against
  at most 1. DAC2's line is now about half of DAC1's, so its drivers are half of DAC1's (15u PMOS, 0.9u/0.45u
  NMOS). Its lines now cross within 0.03 ns of DAC1's at every corner, and dac2_charge reads 0.26 % at ss_hot.
- **CMFB2 railed in the v2 bench.** The first v2_step runs held v2 at VCM2 for the operating point, and CMFB2's
  integrating node Z ran to 2.9 V at ff_cold (2.1 V at tt) against the outputs' hold. After the release v2's
  common mode fell to 0.55 V, the DAC2 switches left saturation and the C2 voltage bent between edges, so the
  straight-line fits read anything from -3.2 to -1.0 % edge by edge at ff_cold. The deck now starts Z at 1.05 V,
  within 0.15 V of where it settles, and the edges agree within 0.2 %. The loop decks start from
  initial conditions on v1, v2 and the latches instead, and mod_dc's operating point at ss_cold puts Z at 1.10 V.
- **What the v2 figure depends on.** The straight lines start 8 ns after an edge. Fitted over only the first 8 ns
  of each quiet stretch, they read about 0.2 % higher, because the gate lines are still settling onto VH and VL.
  A fit that also carries a shared conductance across v2 reads 0.5 to 0.7 % where the lines read 0.1 %. The
  proposed limit of 0.5 % is therefore about the resolution of the method, and the row is meant to catch a
  missing or wrongly sized dummy.

The figures with the faster drive, the dummies and DAC2's new drivers, at trim code 8 (schematic cells, the
extracted int1_core). Crossings are from CLKIN's falling edge. DAC1's is its pin currents' on dac_charge, and
DAC2's is its switches' channel currents' on v2_step, since the dummies' displacement current moves DAC2's pin
crossing ahead of its lines. The v2 step before is on the landed circuits with the same deck.

| Corner | DAC1 current crossing (ns) | DAC2 current crossing (ns) | dac1_charge (%) | dac2_charge (%) | dac_margin (mV) | dac2_margin (mV) | edge_spread (ps) | v2 step before (%) | v2 step (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.53 to 1.55 | 1.35 to 1.36 | 0.195 | 0.216 | 31.3 | 44.0 | 3.34 | 4.32 | 0.066 |
| ss_cold | 1.63 to 1.65 | 1.45 | 0.217 | 0.236 | 42.3 | 47.7 | 3.23 | 3.84 | 0.057 |
| ss_hot | 2.01 to 2.04 | 1.84 | 0.249 | 0.259 | 14.3 | 25.8 | 3.99 | 3.99 | 0.086 |
| ff_cold | 1.20 to 1.21 | 1.01 to 1.02 | 0.170 | 0.189 | 43.6 | 62.3 | 2.70 | 4.72 | 0.094 |

## Tone loss and the resonator in the loop (revision 6)

These runs are on the circuits of revision 5 (Rz 8.2 kOhm, extracted core) at tt. The tone figures that they are
compared with (52.9 dB against the equations' 55.4 dB) were on revision 4's circuits, so they explain the kind of
loss, not its exact size.

- **Resonator read low by the loop fit.** tools/loop_fit.py read Gm_r/Gm1 as 0.022 over mod_dc's 400 counted cycles
  (0.020 to 0.023 in 65-cycle windows) and 1/A1 as 0.028, against 0.0357 on int2_dc and a first-integrator gain of
  50.5 dB on int1_ac (1/A1 = 0.003). The resonator is not at fault. Its drain currents, saved in a copy of mod_dc,
  give 0.0358 of Gm1 on 8- and 16-cycle means, and their mean over the run is within 1 % of Gm_r times the mean of
  v2, so it neither compresses nor rectifies under the Rz steps. At each step its current overshoots and settles
  within about a third of a period, which is linear and averages out. A static sweep of int2 gives 0.2 % of
  compression at 0.3 V. The fit was biased because DAC1's charge in a period also depends on the bit before last
  (-0.13 % of I_T Ts, which the switch currents of a tone run show as well), and <v1> and <v2> follow that bit, so
  a fit on two bits moved it into Gm_r and 1/A1. On waveforms of the loop's own equations the old fit was exact,
  which is why this went unnoticed. The fit now carries the y[k-2] term (isi2) and reads 0.0358 over the 400
  cycles, 0.035 to 0.037 in 65-cycle windows and 1/A1 0.006.
- **Gm2 out of saturation at the tone's peaks.** In a 600-cycle copy of mod_tone (peaks 0.316 V on v1 and 0.320 V
  on v2), Gm2's main devices leave saturation by up to 73 mV for about 1 % of the time, always in the comparator's
  reset half, where the StrongARM lifts v2's common mode by about 80 mV on average and up to 1.32 V. The boost loop
  then loses its hold on the sense current, and Gm2's transfer over a period compresses by 0.63 v1^2 (6 % at 0.3
  V). A DC sweep of int2 with v2 = v1 stays within 0.5 % of linear up to 0.40 V and then drops to 0.80 of its gain
  at 0.45 V, so revision 4's tone run, whose v1 reached 0.45 V, crossed that edge even without the kick. Referred
  to the input through the first integrator, the error is 26 nV^2 in band, and the loop's equations with the
  measured compression lose at most 0.5 dB on 2^16 bits, all of it near the band edge. Not fixed: the remedy is
  headroom above v2P (a lower VCM2 or a smaller kick), and no circuit was changed here.
- **What else the first integrator adds.** Other blocks stay linear at these peaks: the quad keeps 186 mV of
  saturation margin and its HD3 is out of sight, DAC1's tail keeps 26 mV and its conducting switch 222 mV, and
  either device of a CMFB pair carries 32 to 68 % of its tail. After the linear response to the tone is taken out,
  what is left of v1's change per period refers to 11 nV^2 in band at the input, 69 dB under the tone, most of it
  from DAC1's edge time (9.6 ps rms). The equations' own in-band noise at 55.4 dB is 232 nV^2, so everything
  measured here accounts for about 0.7 dB.
- **4096 bits cannot resolve 2.5 dB.** Over 32 tone phases and small offsets the loop's equations with revision 4's
  coefficients give 55.4 dB on 4096 bits with a standard deviation of 1.2 dB (52.2 to 57.9 dB), and a change of 0.1
  or 0.2 % in one coefficient moves a single run between 54.2 and 57.7 dB, because the bit pattern decorrelates. A
  transistor run and a run of the equations are two such draws, so their difference scatters by about 1.7 dB. The
  transistor run should be compared with the mean of the equations over phases, or run longer.
- **The Rz ladder moved v2_step.** With Rz on the trim code, v2_step read 0.596 % at tt and 0.747 % at ss_hot with
  the 72u dummies, against 0.066 % and 0.076 % with the fixed Rz on the same circuits. At each edge part of the Rz
  step's charge goes into the capacitance of the ladder's tap nodes and switches instead of C2. Since that charge
  follows the current through Rz, it acts like a slightly smaller Rz and int2_dc's AC Rz already contains it, but
  the bench cannot tell it from gate coupling. Halving the tap switches to 5u made it worse (0.734 % at tt), so we
  widened the dummies instead: 80u read 0.140 % (tt) and 0.343 % (ss_hot), and 84u reads 0.206, 0.203, 0.141 and
  0.360 % at tt, ss_cold, ss_hot and ff_cold (v2_step, schematic, code 8, before the comparator change).

## Comparator common-mode range and overload (revision 6)

- **v2's CM in start-up.** The start-up deck now prints v2's lowest CM once VDDA is within 1 % of its final
  value (`v2cm_min`). At ss_cold, on the NMOS-input comparator, it was 0.138 V at 2.86 us, in a dip from about
  2.78 to 2.91 us (0.16 V at the CLK edges), after an earlier one to 0.25 V at 1.34 us; the CM settles near
  1.05 V from about 3 us. The loop start of mod_dc and mod_overload (the mod_loop.inc initial state) dips as
  well: 0.12 V within its first ten cycles at tt, on the PMOS-input comparator below.
- **StrongARM slow at a low CM.** comp_regen drives the comparator from int2_core's own outputs (with C2, Rz,
  DAC2 and the loads of the loop) and sweeps the CM. With the NMOS input pair on its tail the comparator had not
  decided by the falling clock edge for any CM up to 0.69 V at ss_cold (1 mV and 100 mV, both signs), and needed
  6.3 ns at 0.86 V and 1 mV, so the SR latch repeated the old bit. The pair's gate-source voltage is the CM
  itself, below threshold at -40 C. The StrongARM is now PMOS-input (tail from VDDA, resets to VSSA, a NAND SR
  latch on the inverted outputs), which gains overdrive as the CM falls.
- **Offset of the PMOS pair.** With a 40u/0.5u tail and a 4u/0.5u pair the offset sigma rose to about 10 mV
  (comp_offset at tt, and three of sixteen samples beyond the deck's 16 mV ramp), because the pair ran at about
  1 V of overdrive and the latch's mismatch dominated. An 8u/1u pair alone gave about 9 mV over eight samples; with
  a 10u/1u tail as well the integration lasts longer and the same eight samples read 5.8 mV.
- **PMOS pair at the ends of the range.** On comp_regen the PMOS-input comparator held every decision by 1.4 ns
  at CMs of 0.13 to 0.7 V and by 2.3 ns up to 1.31 V at ss_cold, slowing to 4.5 ns at 1.78 V where its
  gate-source voltage is least. Below about 0.11 V it is not yet right. There int2_core's outputs sit at their
  junction clamp, the clock edge's kick moves v2's differential by several mV, and inputs of 2 to 7 mV were
  decided wrongly (0.036 V at ss_cold, 0.033 and 0.105 V at tt). The loop start of mod_loop.inc and the overload
  recovery both reach this region for a few cycles (0.12 and 0.19 V at tt). Not fixed yet.
- **Overload recovery.** mod_overload holds +1.2 FS for 100 cycles through the input source and removes it in
  5 ns. At tt the loop was back within the zero-input bounds of v1 and v2, with no run of equal bits longer than
  before the overload, 10 cycles after the removal. v2's CM fell to 0.336 V during the overload and to 0.194 V
  in the first cycles after the removal, and rose to 1.63 V before it settled.

## Sign-off cost of the trim ladders (revision 6)

The Rz and Gm_r ladders add 64 rppd segments and 64 tap switches to every loop deck. mod_dc's deck at ff_cold
cut to 1 us, one thread, plain ngspice: 265 s with the fixed Rz and the single Gm_r resistors, 307 s with the Rz
ladders alone and 343 s with both, over the same 46.5k iterations and 14.2k timepoints. The ladders cost 30 % of
a loop run, all of it device evaluation, since no timestep or iteration count moved. A ladder on one side of C2
only would save a quarter of that, but the tap switches' capacitance would then sit on one plate and turn
DAC2's differential steps into common-mode steps. Gm_r's two ladders could become one floating ladder between
the pair's sources with a tail for each side, half the devices. Neither is built.

## The loop's equations on revision 6's coefficients

`make ideal` on the coefficients of revision 6 at tt and code 8: w1 Ts 0.1998 (int1_ac, f_u1 2.035 MHz), w2 Ts
0.402, V_FS2/V_FS 0.2553, Rz Gm2 0.80 and Gm_r/Gm1 0.0347 (int2_dc), a DAC edge at 0.60 Ts (dac_charge), A1 50.5 dB
and A2 48.9 dB, 37 nV/rtHz at the input. Over eight seeds the 4096-bit runs give 56.3 to 60.7 dB (mean 58.4 dB)
and the 2^16-bit runs 57.8 to 59.0 dB (mean 58.5 dB), with a transition density of 0.63 to 0.64. The transistor
tone run on these circuits has not been made, so the 3 dB aim is not judged, and a single 4096-bit run of it
must be set against this spread.

## Sign-off cost at -40 C: fill-in of the LU factors (revision 6)

CI-19 (4701e5e) did not end within 120 minutes, and the landing run of the same circuits hit its 7200 s limit.
mod_dc's deck cut to 0.3 us (19 cycles, one thread, plain ngspice, copies of CI-19's run folders) shows where a
cold run's extra time goes:

| corner | transient iterations | transient time | of it LU factor |
|---|---|---|---|
| tt | 16.8k | 67 s | 14 s |
| ss_hot | 16.7k | 74 s | 14 s |
| ff_cold | 17.4k | 110 s | 45 s |
| ss_cold | 18.3k | 155 s | 83 s |
| ss_cold, pivtol 1e-18 | 18.3k | 78 s | 15 s |
| ff_cold, pivtol 1e-18 | 17.3k | 77 s | 15 s |

The iteration counts agree within 10 %, so the cost is in each factorization. The same deck at ss and 27 C runs
like tt, and at -40 C with flush-to-zero arithmetic it is as slow as before, so denormal numbers are not the
cause. The LU factors hold 48.4k entries at tt and 62.7k at ss_cold. At -40 C the subthreshold conductances of
the off devices fall below Sparse's absolute pivot threshold (pivtol, 1e-13 S), so the ordering passes over
those diagonal entries and picks off-diagonal pivots, which fill the factors. A 0.1 pS shunt on every node
(rshunt 1e13) restores tt's cost too, but it pulls VBDF 1.8 mV low through the GOhm pseudo-resistor at ss_hot.
A pivtol of 1e-18 leaves the circuit as it is and the relative threshold (pivrel 1e-3) still guards each pivot,
so it is set in the clocked decks (benches/loop_solver.inc). Set in every deck (CI-21), it moved the
operating points of noise and int1_ac and the reference noise at ss_cold, and boost_pm at ff_cold. Raising pivrel or lowering it to 1e-4, and gmin 1e-11, did not
help; KLU stopped at the operating point (a singular matrix at the V-to-I's delay node).

The ladders' 30 % of the previous section was measured at ff_cold, where this fill is part of it. At tt the Rz
ladders cost nothing measurable (67.4 s against 67.3 s with one fixed Rz and switch a side).

Two records are shorter with no figure moved (CI-19's own files cut at the new ends and judged again):

- start-up: 11.5 us in place of 14 us. The filter's release comes 0.1 to 0.7 ms after regulation, outside either
  record, and the record still ends 10.6 us after VDDA reaches 90 %, so a run still moving at 10 us reads above
  the limit. settle.py reads 3.375, 3.625, 3.75 and 2.875 us from both.
- mod_overload: 100 cycles after the removal in place of 160. A recovery of up to 36 cycles is followed by the
  64 held cycles that judge it. recovery.py reads 5, 20, 2 and 1 cycles from both.

A larger trtol (12 against 7) takes 14 % off a loop cycle at tt, but it loosens the same step control that
chgtol 0.05 fC holds for metastable decisions, so it is not used.

Sharing the cores costs CPU time too. Sixteen copies of that deck cut to 0.15 us, run at once on the eight cores,
took 76 to 86 s of CPU time each against 58 to 68 s for eight copies. CI-19 ran about sixty at once. .ci/run
now starts every run of both configurations at the beginning and tools/run_queue.py holds all but one a core
stopped (SIGSTOP), resuming the next as one ends: the planted fault's runs first, then start-up, mod_dc,
mod_overload, comp_regen, core_hd3, v2_step and the rest in signoff's order. The priority of the old
prioritiser (nice 10 for the short runs) is gone with it. A held run's time-out counts its held time. CI-20
(98c8c7d, patience 3) ran the loop runs in 102 minutes with the figures of CI-19 (start-up 3.375, 3.625, 3.75
and 2.875 us; density 0.6225; overload recovery 5, 20, 2 and 1 cycles), but signoff's time-out for a bench with
no minutes of its own is 30 minutes, tripled to 90, and nearly every short run was still held at 90 minutes and
gave no value. Both configurations now set patience 6 (180 minutes for those benches).

## Sign-off cost: the loop decks' relative tolerance (revision 6)

The landing run of 18053ac stopped at the project CI's 7200 s. CI-21 used 843 CPU-minutes, and about 580 of
them went to the 17 loop runs (four start-up, nine mod_dc and four mod_overload runs), some 8500 clock cycles.
mod_dc's deck cut to 0.3 us (19 cycles, tt, copies of CI-21's run folder, plain ngspice) shows where a cycle
goes: device evaluation is 70 % of the transient time and the LU factorization 20 %; an evaluation of PSP
costs 6.3 us against 0.8 us for an rppd (400 of each in a scratch deck). Replacing trim_ls by sources on its
outputs, as an analysis only, takes 12 % off the evaluation time; the schematic int1_core in place of the
extraction costs the same (same iterations, 102 s against 100 s).

| solver settings (mod_dc's first 0.3 us, tt) | transient iterations | accepted points | rejected |
|---|---|---|---|
| reltol 1e-3, chgtol 0.05 fC (loop_solver.inc) | 16.9k | 3857 | 1243 |
| chgtol 0.1 / 0.2 / 0.5 fC | 15.6k / 14.5k / 13.0k | 3555 / 3279 / 2877 | 1091 / 981 / 865 |
| chgtol 1 / 2 fC | 11.9k / 10.5k | 2632 / 2290 | 741 / 615 |
| chgtol 10 fC (ngspice's own) | 8.0k | 1721 | 373 |
| vntol 10 uV; abstol 0.1 nA; maxstep 1 ns | 16.4k; 16.5k; 16.5k | 3866; 3813; 3723 | 1200; 1189; 1219 |
| gear | 24.0k | 5546 | 1927 |
| trtol 10 | 14.3k | 3274 | 956 |
| reltol 2e-3, chgtol 0.025 fC (loop_convert.inc) | 13.3k | 3120 | 820 |
| reltol 3e-3, chgtol 0.0167 fC | 11.7k | 2738 | 716 |
| reltol 2e-3, chgtol 0.025 fC, trtol 10 | 11.7k | 2706 | 714 |

Over mod_dc's first 1.5 us (96 cycles, beside the eight runs of a CI) reltol 2e-3 with chgtol 0.025 fC took
68.3k iterations against 87.7k and 677 s against 775 s of transient time: 13 to 22 %, less than the first 0.3 us
suggested.

- **ngspice's own charge tolerance stops the loop.** At 10 fC a cycle costs half as much, but the start-up deck
  at tt stopped at 0.97 us, during the ramp that holds v2 near balance, and mod_dc in mismatch sample 2 stopped
  at 3.35 us, both on a collapsed timestep with node ibias named (the comparator divergence of revision 5).
  10 fC is not used, and neither are 1 and 2 fC: on the stress deck 1 fC stopped at ss_hot too (3.25 us,
  against 4.08 us at 10 fC; revision 5).
- **The floor alone does not hold the start-up.** ngspice bounds a charge's truncation error by reltol x
  max(|q|, chgtol) over the step, so reltol 2e-3 with chgtol 0.025 fC keeps loop_solver.inc's floor for a
  charge near zero (5e-20 C) and doubles the bound for the rest. In CI-22 (65defc6, every loop deck on it) six
  mod_dc runs ended with the figures of CI-21 (density 0.6225, 0.6200 in mismatch sample 1; loop-start shifts
  within 4.3 mV), but the start-up deck stopped on a collapsed timestep at ss_hot (0.93 us, node ibias) and
  ff_cold (0.86 us, node ibn), during the supply ramp; at tt and ss_cold it settled in 3.375 and 3.625 us as
  before. So the larger relative bound also lets a step reach a slow regeneration's pole. Only mod_dc reads
  `benches/loop_convert.inc`; the start-up deck, mod_overload (whose runs had not ended when CI-22 was stopped),
  the comparator's decks and mod_tone keep loop_solver.inc's reltol 1e-3. reltol 5e-3 had left the comparator
  deciding one way only (ci_time, attempt 5), so 3e-3 is not taken.
- **Not used.** A clock without breakpoints (tanh of a sine, the same 200 ps edges) stopped at 42.8 ns on a
  collapsed timestep at 0.05 fC: the order-one restarts at the clock's corners keep the steps small at the
  decisions. Options changed between `stop` and `resume` do not take, since ngspice reads them when the
  analysis starts. Sparse's pivtol 1e-18 in the non-loop transients at ss_cold takes 49 % off code_step
  (392 against 201 s), 14 % off v2_step and 11 % off dac_charge; it is not set there in this revision.
- **comp_regen** stepped at most 20 ps everywhere: of one combination's 16.8 s at tt the transient took 14.1 s
  (2650 points for 49 ns) and the operating point, by gmin stepping, the rest. With 100 ps (`tran 10p 48.875n 0
  100p`) the truncation-error control still sets the steps through each regeneration, and three CMs at tt
  (-0.5, 0.3 and 1.75 V, all four inputs) read the same figures within 0.003 ns and 0.03 mV (regen_large 2.07
  against 2.073 ns, wrong_bits 2, lowest CM 39.53 against 39.56 mV) in 108 s against 181 s. In CI-23 the whole
  bench reads 4.521 ns at ss_cold and 5.033 ns at ss_hot (CI-21: 4.539 and 5.048), with the same wrong bits (2 at tt,
  none at ss_cold and ss_hot) and lowest CMs within 0.03 mV.
- **The other benches** (signoff sim, eight at once, CPU seconds at tt / ss_cold): comp_regen 813 (20 ps) / 505
  (100 ps), comp_offset 808 (17 runs, tt only), gm1_hd3 467 (9 runs) / 66 a run, v2_step 342 / 340, code_step
  188 / 344, dac_charge 162 / 304, int2_dc 131 / 298, int1_dc 129 / 216, ref_ramp1m 115 / 116, trim_dc 99 / 95,
  noise 96 / 163, cmfb2_stb 87, boost_stb 72 / 152, ref_dip 72 / 106, ref_ramp100u 71 / 72, startup_vddd 70 / 73,
  int1_ac 63 / 111, vtoi_dc 37 / 102, cmfb1_stb 30 / 56, comp_edge 29 / 32, dac_headroom 28 / 38, vtoi_stb 23 /
  28, quad_stb 20 / 64: about 68 CPU-minutes at tt and 57 at ss_cold.
- **A run's cost moves with the machine's load.** mod_dc at tt took 40 minutes in CI-21 and 45 in CI-22 with
  20 % fewer time points (85.7k rows against 107.7k), and the 0.3 us deck took 67 s of transient time alone on
  the machine in revision 6's earlier measurements against 114 s beside two others here. The figures above
  compare only runs made side by side.

CI-23 (`.ci/run` in a fresh clone of 97f2de4, empty HOME, 8 cores) had not ended when that stop ended, about 100
minutes in, and the landing run of the same commit did not end within 7200 s.

## Sign-off cost: KLU where it holds (revision 7)

The landing machine ran CI-18 in 6666 s against 5386 s here, so the sign-off has to come down to well under
6000 s here. KLU factors a loop matrix faster than Sparse: mod_dc's first 0.3 us at tt (plain ngspice, one
thread) took 70.7 s with KLU against 92.6 s with Sparse, over the same 13.2k iterations and 3.1k accepted time
points; the factorization fell from about 25 to 14 s and the matrix load from 66 to 56 s. Where each deck stands:

| deck | KLU against Sparse | figures | taken |
|---|---|---|---|
| start-up, first 1.5 us at tt | 237 s against 291 s, 58.3k against 58.5k iterations | whole runs with KLU settle in 3.375, 3.625, 3.75 and 2.875 us (tt, ss_cold, ss_hot, ff_cold), as before | yes |
| comp_regen at ss_cold | 335 s against 505 s | every figure the same at the four corners (lowest CM at tt 0.03954 against 0.03953 V) | yes |
| v2_step at ss_cold | 148 s against 282 s | the same at the four corners | yes |
| dac_charge at ss_cold | 203 s against 424 s | the same at the four corners (dac2_charge at ss_hot 0.2601 against 0.2602 %) | yes |
| int2_dc at ss_cold | 115 s against 234 s | the same at the four corners | yes |
| mod_dc, mod_overload | - | the operating point from the .ic state fails at ss_cold; mod_dc with KLU and reltol 2e-3 stopped at ss_hot at 3.49 us (node xint2.kp) | no |
| noise, int1_ac at ss_cold | 57 against 86 s; 59 against 58 s | a different operating point: noise's cm1_err 28.3 against 6.3 mV, int1_ac's load margin -0.83 against 0.27 V | no |
| code_step at ss_cold | 1 us of 180 us in 4 minutes, stopped by hand | - | no |
| comp_offset, gm1_hd3, ref_ramp1m | 47 against 46 s, 52 against 50 s, 77 against 88 s | not compared | no |
| boost_stb at ss_cold | 44 against 99 s | the same at ss_cold only | no (not run at the other corners) |

- **The operating point of a converged loop.** At ss_cold KLU reports a singular matrix at the V-to-I's delay
  node (xvtoi.dly) on the first Newton solve, and gmin stepping, source stepping and the transient operating
  point then stop on it or on PSP's internal noise nodes (NOI) of off devices (a C2 tap switch, int1's xmb2,
  int2's xsen_p). A nodeset on the delay node, on the supplies, rshunt 1e15 or 1e18, gmin 1e-10, noopiter and
  gminsteps 0 only moved the singular node. Sparse with pivtol 1e-18 converges by dynamic gmin stepping. Revision
  4 met the same two failures (the operating point with the extraction's capacitors, and a stop at ss_hot), so
  mod_dc and mod_overload keep Sparse.
- **The start-up deck** begins at zero supply (uic), so it has no such operating point. Revision 5 took KLU out
  of it with the other workarounds once chgtol had fixed the comparator's divergence; it comes back for its cost
  alone, on today's whole runs at the four corners, and the stops of revision 5 stay the reference for its
  solver.
- **Where KLU moved the operating point** (noise, int1_ac), the deck keeps Sparse. Each deck that takes KLU gave
  the same figures at all four corners, so its operating point is Sparse's.
- **Sparse's pivtol in code_step** took ss_cold from 456 to 165 s but moved step_0_13_err from 0.0798 to 0.1015 %
  and the toggle from 0.0854 to 0.1564 %: the deck reads steps of a few parts in 10^4, where the pivot order
  shows. It is not set.
- **Where the points of a loop cycle go.** mod_dc's first 0.3 us at tt (KLU): 168 accepted points a cycle, 72 of
  them in the 2.5 ns after the clock's rise (the StrongARM's regeneration and the SR latch) and 73 in the 2.5 ns
  after its fall (the reset and the DAC switches); the rest of the cycle runs at the 0.5 ns step bound. A step
  bound of 1 ns would save about 11 points a cycle, 2.4 % of the iterations measured in revision 6.


### CI-24 and the rows it failed

CI-24 (`.ci/run` in a fresh clone of 3866cda, empty HOME, 8 cores, 12:59 to 14:44) printed "sign-off: 6216 s wall
time, 775 CPU-minutes" and exit 1: the drawn core's configuration SIGNOFF PASS, its planted fault caught; the
loop's SIGNOFF FAIL on three rows outside `signoff/pending`. A start-up run took 51 to 55 CPU-minutes under the
full load (CI-21: 54 to 61 with Sparse), a mod_dc run 37 to 39 and an overload run about 17, so KLU's 19 % on
an idle pair of cores shrank to a few per cent beside seven other runs. The loop configuration is still some 600
CPU-minutes of loop runs (8485 clock cycles at about 4.3 s) and 200 of short runs.

- **cmfb2_stb at ss_cold**: the operating point failed (dynamic and true gmin stepping, source stepping, then
  the transient operating point), so cmfb2_pm and cmfb2_sign had no value there. The deck now takes
  dac_charge's starting guess for the V-to-I and the bias diode (VCMI in place of dac_charge's IQ node): the
  operating point converges by dynamic gmin stepping and reads 75.63 deg; tt, ss_hot and ff_cold read 72.553,
  73.871 and 72.078 deg, as in CI-24 without the guess.
- **boost_pm at ff_cold**: 58.918 deg against at least 60 (63.2, 60.1 and 66.4 deg at tt, ss_cold, ss_hot). Sparse,
  Sparse with pivtol 1e-18 and KLU give the same 58.918 deg, with the held outputs' CM at 1.277 V (VCM2 1.296 V),
  so it is the circuit's figure, not the solver's; CI-18 read 62.0 deg on revision 5's int2 (the ladders of
  revision 6 came after). The GP and GN compensation capacitors go from 73 to 96 fF (8u x 8u MIM): 65.5, 62.8,
  68.7 and 61.4 deg at tt, ss_cold, ss_hot and ff_cold (84 fF gave 60.1 at ff_cold). Gm2's lag at 32 MHz rises
  from 21.7 to 30.2 deg to 23.7 to 33.2 deg, about 0.01 Ts of extra loop delay.
- **After the capacitor change** (`signoff sim`, schematic cells, extracted core): cmfb2_pm 72.06 to 75.56 deg;
  int2_dc's figures unchanged; noise 25.1 to 37.2 uVrms; dac2_v2_step at most 0.3179 % (ss_hot; 0.3137 before);
  comp_regen as before (4.521 and 5.033 ns at ss_cold and ss_hot, 2 and 22 wrong bits at tt and ff_cold); mod_dc at
  tt and ff_cold a density of 0.6225, 2.911 mW at tt, loop-start shifts within 1.33 mV and |v1| within 0.255 V;
  the start-up settled in 3.375, 3.625, 3.75 and 2.875 us, as before; overload recovery took 5, 20, 2 and 1
  cycles, as before; dac_charge read as before. mod_dc at ss_cold, ss_hot and in the mismatch samples was not run
  again.
- **code_step at ff_cold** stopped on a collapsed timestep at 25.2 us, 5 us after the 15 to 2 step (trouble with
  node ibias), with the trapezoidal rule at signoff's reltol 1e-4. Gear integration runs it through: 0.0112,
  0.0569 and 0.0569 % (15 to 2, 0 to 13, toggle) at ff_cold; reltol 1e-3 with vntol 10 uV ran too but read 0.337 %
  for 15 to 2, a numerical error larger than the figure, so it is not used.
- **Noted, not failed**: signoff's notes name gm1_hd3, int1_dc, trim_dc, vtoi_dc, quad_stb and code_step as
  benches with an operating point that converged only by ngspice's transient fallback. Their figures met their
  rows; the operating points were not examined.
- **mod_dc on KLU with dac_charge's starting guess** for the V-to-I (which sets the delay node, KLU's first
  singular node) still found no operating point at ss_cold: the singular nodes were then PSP's noise nodes of a
  C2 tap switch (xc2.xszn_0) and of int2's xk_p, through gmin and source stepping.
- **Not tried yet, for the sign-off's cost**: the start-up at reltol 2e-3 under KLU (it stopped under Sparse in
  CI-22); a trim decoder with fewer devices (trim_ls is 166 of the loop's 585 MOS); the overload case run on
  after mod_dc's counted cycles at each corner, which would save its 40 starting cycles.

### CI-25: gm1_hd3's mismatch sample 3 and the V-to-I's starting guess

The landing run of bc69f92 ended in 6207 s and 789 CPU-minutes with the loop's configuration at SIGNOFF FAIL
("failed: spec"); the part of its output on record starts after the rows, so it does not name the row. CI-25
(`.ci/run` in a fresh clone of bc69f92, empty HOME, 8 cores, from 18:13) ran on a machine where a start-up run
took about 100 CPU-minutes (51 to 55 in CI-24) and a mod_dc mismatch sample over 70; it was stopped after about
3 h 20 min, with mod_dc's sample 5 and mod_overload at ss_cold still running and the short runs still held. The
short benches were then run by `signoff sim` (schematic cells, extracted core, every corner and sample):

- **gm1_hd3, mismatch sample 3 at tt**: no operating point. The matrix was singular at the V-to-I's gate node
  (xvtoi.xgc1) and then at nodes of the extracted core; dynamic and true gmin stepping, source stepping and the
  transient operating point all failed, so hd3_gm1_mismatch had no value and the configuration failed. It failed
  the same way in CI-25 and in the `signoff sim` run. CI-24 ran this sample; the only change to its netlist since
  is the boost loop's capacitors in int2, which the deck attaches as the next stage. Every other row of the short
  benches read as in the runs after the capacitor change, and mod_dc's samples 1 to 4 read a density of 0.6225.
- **Fix**: gm1_hd3 takes the V-to-I's starting guess that dac_charge, v2_step and cmfb2_stb had each carried as
  the same 23 lines; the guess is now one include, benches/vtoi_guess.inc, with each deck setting its own IQ node.
  Sample 3 then converges by dynamic gmin stepping and reads -72.09 dBc; the corners read -72.11, -79.74, -67.97
  and -75.74 dBc and the samples -72.02 to -72.25 dBc, as before within 0.01 dB. dac_charge, v2_step and
  cmfb2_stb read the same figures from the include at their four corners.
- **Not taken**: the same guess in int1_dc, quad_stb, vtoi_dc and code_step, whose operating points at tt or
  ss_cold converge only by the transient fallback. The V-to-I's bypass latch is bistable at DC, and the guess
  moved it: vtoi_dc and code_step at ss_cold then read a released filter (bypb 3 V) where the zero guess gives
  the bypassed one, vtoi_dc's filter pole went from 3.23 to 3.91 Hz and int1_dc's gm1_r1 at tt from 0.985 to
  0.995. In gm1_hd3 the latch's DC state also differs from run to run (ff_cold and samples 1 and 8), with no
  effect on HD3. Which state a DC operating point should hold, and a bench of the latch's start, are left open
  (pending fragile_op).

## Sign-off cost: the trim decoder as a tree (revision 8)

The landing run of 833b037 did not end within the project CI's 7200 s; the landing run of bc69f92, with the same
circuits and benches, had taken 6207 s and 789 CPU-minutes. The loop runs (four start-up, nine mod_dc and four
mod_overload runs) are about 600 of those CPU-minutes. mod_dc's first 0.3 us at tt (19 cycles; plain ngspice, one
thread, Sparse, copies of a signoff run folder, the runs of each group side by side on this machine) shows where
a loop cycle goes. The variants marked *analysis* replace circuit parts by ideal sources and are not designs:

| variant (group) | transient time | of it load, LU factor | iterations |
|---|---|---|---|
| as landed (1) | 76.9 s | 54.6, 15.2 s | 13.1k |
| *analysis*: trim_ls as 0 V sources on SEL, SELB and CHG (1) | 49.4 s | 37.3, 6.8 s | 13.3k |
| *analysis*: the same, and the 150 unselected tap switches removed (1) | 32.7 s | 24.2, 4.8 s | 13.5k |
| as landed (2) | 82.4 s | 55.3, 18.5 s | 13.1k |
| *analysis*: the decoder (112 MOS) as sources, level shifters and timer kept (2) | 52.2 s | 39.0, 7.6 s | 13.1k |
| *analysis*: the code-change timer removed (2) | 70.4 s | 49.9, 13.5 s | 13.2k |
| as landed, two copies (3) | 108.2, 108.1 s | 74.6, 23.8 s | 13.1k |
| tree decoder, two copies (3) | 97.0, 94.5 s | 66.3, 21.4 s | 13.1k |

The machine's speed moved between the groups, so only rows of one group compare. The trim is over half of a loop
cycle's solver time: trim_ls about 36 % and the unselected tap switches another 22 %. The decoder costs more than
its share of devices (112 of the loop's 585 MOS, 37 % of the time), because it halves the LU factor time: every
SEL and SELB line ties the four bit lines to the tap switches of every ladder. A PSP evaluation costs the same in
every region (a scratch deck of 200 devices each: 6.3 to 7.0 us on, off, in saturation and as a 0.3u/20u load).

**Tree decoder.** The ratioed NOR4 a line and its inverter (112 MOS) are now a tree of 30 NMOS from VSSA, one
level a bit with bit 3 at the root, which pulls the applied code's SELB low; each SELB has its own 0.5u/2u PMOS
pull-up (the old inverter's PMOS, so the break takes as long as before), and SEL is SELB inverted by a strong PMOS
and a weak NMOS. The make is fast and the break slow on both kinds of line, so a code change still makes the new
tap before it breaks the old one. At every level one of the two gates is on, so every tree node reaches a held
SELB through an on device; the NAND4 of revision 5 had stack nodes with no DC path. Only the selected line draws
its pull-up current. trim_ls holds 132 MOS devices and the loop 551. The tree takes 11 % off the loop's first
0.3 us at tt (group 3 above); the factor time stays high, so the coupling of the SEL lines, not the gate count,
is the larger part of the decoder's cost.

**Solver stops on the way.** On the tree the reference chain's slow ramps stopped on a NaN Newton solution
(timestep too small, "trouble with node ibias", the first unknown in netlist order): ref_ramp100u at ff_cold (VDDA
1.27 V) and ref_ramp1m at tt (1.34 V). With 2 fF on each tree node the first ran and the second still stopped;
with 5 fF the second ran and ref_ramp100u stopped at tt (40.9 us, VDDA 1.35 V). The node voltages up to that stop
show the supply-good comparator's output FAL falling through 1.1 V at 9 V/us in its last 40 ns, with nothing on
FAL but device capacitance: a slow decision at a high-gain node, the divergence that "Kit and tool notes for
saffron-loop" describes for latch nodes. With 5 fF on FAL, FAH and FC the run at tt went through and the one at
ff_cold stopped again at 35.4 us, now with the comparator's first-stage output WAL rising through 0.3 V. The
first-stage outputs WAL, WAH and WC carry 5 fF too, and the tree nodes keep theirs. Then every ramp, the dip and
the late VDDD ran at the four corners:

| bench (trim_ls tree, V-to-I wires; `signoff sim`) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| trim_dc sel_errors, vddd_absent_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| trim_dc sel_low_max_v | 0.0341 | 0.0266 | 0.0292 | 0.0394 |
| trim_dc sel_on_us, sel_off_us | 0.05, 0.43 | 0.05, 0.40 | 0.07, 0.59 | 0.04, 0.31 |
| code_step 15 to 2, 0 to 13, toggle (%) | | 0.0486, 0.0820, 0.0458 | | 0.0112, 0.0569, 0.0569 |
| code_step trim current (uA, at code 2) | | 22.95 | | 41.08 |
| ref_ramp100u release_us, release_step_pct | 508.5, 0.0263 | 471.7, 0.0398 | 579.7, 0.0287 | 424.9, 0.0264 |
| ref_ramp1m release_us, release_step_pct | 221.7, 0.0264 | 245.7, 0.0400 | 323.8, 0.0290 | 116.9, 0.0263 |
| ref_dip settled, release_us | 1, -35.3 | 1, 455.7 | 1, -32.5 | 1, -36.4 |
| startup_vddd settle_us | | 3.5 | | 3.0 |

code_step reads the figures of revision 7 at ff_cold and within 0.002 % at ss_cold, and the ramps' release times
are those of the NOR4 decoder (ref_ramp100u at ff_cold and ref_ramp1m at tt, run on both, read 424.9 and 221.7 us).
The dip at ss_cold now bypasses the filter again and releases 455.7 us later (release step 0.040 %), where the
NOR4 circuits' run released before the dip and stayed released; the row (ref_dip settle_us) reads 0 either way.
The selected SEL and SELB lines make within 0.07 us, faster than the NOR4's 0.10 to 0.14 us, and break as before.

**vtoi_dc.** On the tree its operating point at tt failed with every method, the transient one included (singular
at the V-to-I's xgc1 gate, as gm1_hd3's sample 3 in CI-25), and at ss_cold it converged to the released filter
(bypb 3 V, filter pole 3.91 Hz) where the NOR4 gave the bypassed one (3.22 Hz). The deck now takes the V-to-I's
starting guess (benches/vtoi_guess.inc), which converges at all four corners, with the released filter at each.
The bypass latch's DC state stays open (pending fragile_op).

**Also in this revision.** mod_overload reads loop_convert.inc (reltol 2e-3, chgtol 0.025 fC), as mod_dc does:
on the NOR4 decoder it read recoveries of 5, 20, 2 and 1 cycles at tt, ss_cold, ss_hot and ff_cold, the figures
of loop_solver.inc's settings, with every other figure of recovery.py within 0.015 V.

**Not taken.**
- The start-up under KLU at reltol 2e-3 and chgtol 0.025 fC stopped at tt (0.83 us, "trouble with node
  xbias.nd29") and ff_cold (0.89 us, node ibias) during the supply ramp, as under Sparse in CI-22.
- mod_dc's 100 settling cycles. From mod_dc's first 110 cycles at each corner and sample, v2's CM falls to about
  0.25 V in the first two cycles (the .ic holds both v2 pins, so the operating point leaves the CM loop's
  amplifier away from where the released loop needs it) and is back within a few mV after 50 to 70 cycles: against
  its mean over cycles 70 to 110, the last 8 cycles before cycle 50 read up to 12.3 mV (mismatch sample 3) and
  before cycle 60 up to 4.5 mV (ss_hot), where the row allows 10 mV and the signal alone moves that window by up
  to 7.9 mV. 70 cycles would save 3 % of the loop cycles against the margin of a met row.
- KLU in mod_dc and mod_overload (16 % of a run beside seven others here) still fails their operating point at
  ss_cold and stopped mod_dc at ss_hot (revision 7).
- itl4 20 and 40: the same 13.1k iterations and timepoints; no step was cut for want of convergence.

**What would cut the cost by half.** The tap-select trim itself: 16 taps on each of ten ladders and their
decoder. A trim whose four bits switch binary-weighted segments or capacitors directly needs no decoder and four
switches a ladder; its cost is the switches' resistance in the current path and a redraw of int1_core. It is not
built; it stands in pending ci_time.

### CI-26 on the tree decoder

CI-26 (`.ci/run` in a fresh clone of 97b00ea, empty HOME, 8 cores, from 03:12) ran the loop's configuration to
SIGNOFF OPEN: the spec section took 8217 s and every failed item is a row of `signoff/pending`; the planted fault
was caught. `.ci/run` printed "sign-off: 9007 s wall time, 1102 CPU-minutes" and exited 0 (152 minutes in all); the
drawn core's configuration ended SIGNOFF PASS. The loop read a density of 0.6225 at the four corners and 0.6225 to
0.6250 in the five mismatch samples, 2.916 mW at tt (2.911 on the NOR4), loop-start shifts within 0.25 and 2.0 mV
and |v1| within 0.26 V, start-up settling in 3.375, 3.625, 3.75 and 2.875 us and overload recoveries of 5, 20, 2 and
1 cycles, the figures of the NOR4 circuits. On this machine under the full load a mod_dc run took about 55
CPU-minutes and a start-up run about 70 (CI-24: 37 to 39 and 51 to 55), so the run's wall time measures the machine
more than the change; the 11 % of a loop cycle is the side-by-side figure above. The drawn core's core_hd3 at
ss_cold was the last run, still going after more than 32 CPU-minutes when the loop's configuration had ended (903 s
in revision 4): Sparse's fill at -40 C, which pivtol 1e-18 removed from the clocked decks, is the first suspect and
is not examined. signoff noted transient-fallback operating points in int1_dc, trim_dc, dac_headroom, boost_stb and
ref_dip (pending fragile_op).

## Sign-off cost: core_hd3's operating point (revision 9)

The landing run of 856bba9, the tree decoder of revision 8, did not end within the project CI's 7200 s either.
In CI-26 the drawn core's core_hd3 at ss_cold was the last run of the sign-off. The cause is its operating point,
not the LU fill suspected there: from the zero guess, dynamic gmin stepping, true gmin stepping and source
stepping all fail on Magic's extraction at -40 C (singular matrices at xint1.net_* nodes), and the transient
operating point that follows takes most of the run. core_hd3 now takes the V-to-I's starting guess, as gm1_hd3
has since revision 7, and dynamic gmin stepping converges at every corner:

| core_hd3 (`signoff sim signoff/int1_core.toml`, Magic's extraction, one thread) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| hd3_dbc, zero guess | -72.11 | -79.74 | -67.97 | -75.74 |
| hd3_dbc, with the guess | -72.11 | -79.74 | -67.97 | -75.74 |
| run time, zero guess / with the guess | 430 / 430 s | 2657 / 539 s | | |

The two runs of each corner ran side by side, with up to seven other ngspice runs on the machine.

**Where the sign-off's floor lies.** A loop cycle's cost is the kit's MOS model. Each sg13_hv device of the
non-RF card carries seven internal nodes (gate, bulk, well and junction resistances, and the correlated-noise node),
so the loop's 551 MOS make 6489 circuit equations, and matrix load is 72 % of a cycle's solver time (mod_dc's
first 0.3 us at tt: 62.7 s of 87.3 s, 13.2k iterations, 3.1k accepted points). The number of loop runs and their
lengths follow from the locked rows (nine mod_dc runs of 509 cycles, four start-up records of 736 cycles) and the
overload row (four runs of 240 cycles). The binary-weighted trim named in revision 8 as the lever that would halve
a cycle does not fit the specification, which has the trim code select taps of the degeneration ladders and the
replica, so it is not pursued. On this machine, lightly loaded, mod_dc at tt took 50 minutes of CPU time beside
seven other runs, and the short benches at ss_cold took about 53 CPU-minutes.

**CI-27.** `.ci/run` in a fresh clone of 2f55c96 (empty HOME, 8 cores, from 09:02) printed "sign-off: 6719 s wall
time, 869 CPU-minutes" and exited 0 after 113 minutes. The drawn core ended SIGNOFF PASS, with core_hd3 at the
figures above; the loop ended SIGNOFF OPEN, every failed item a row of `signoff/pending`, and its planted fault
was caught (152 s). A mod_dc run took about 47 CPU-minutes and a start-up run about 63 under the full load. The
loop's figures are CI-26's: density 0.6225 at the corners and 0.6225 to 0.6250 in the samples, 2.916 mW, loop-start
shifts within 0.25 and 2.0 mV and |v1| within 0.26 V, start-up settling in 3.375 to 3.75 us and overload
recoveries of 5, 20, 2 and 1 cycles. The 6719 s leave about 400 s of the project CI's 7200 s on a machine as fast
as this one was, and the landing machine has run the same tree up to 1.2 times slower.
