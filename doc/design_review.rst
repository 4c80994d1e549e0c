Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it at the worst corner and reported only
faults they could show. The first cut on transistors was reviewed again as netlists and waveforms
(D1 to D13), its revision plan once by hand (E1 to E5), and the revision as built here with its numbers
once more by a fresh reviewer with single-device spot checks (F1 to F7). Each row keeps the failing case,
its severity, the fix and the test or run that covers it, with its status. Figures name their run: CI-2 is
the fresh-clone sign-off run of the first cut that the README names; "tt run" is one ``signoff sim`` of the
bench at tt on the schematic.

First round: the plan
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 22 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - A1
     - An NMOS quad on the substrate passes 1/alpha through each follower, so Gm1 = 0.70/R1 and
       V_FS = 1.14 V; the density at +0.25 FS reads 0.586.
     - high
     - PMOS quad, each device in its own n-well with bulk to source.
     - int1_dc (row gm1_r1), mod_dc
     - met: Gm1 R1 0.9943 to 0.9956 (CI-2)
   * - A2
     - A static DAC on open-loop integrators rails both of them in the noise deck, and .noise divides
       by a collapsed gain.
     - medium
     - 1 MH inductors hold the DC; D held high.
     - noise (rows noise_cm1, noise_cm2, noise_sat; see D12)
     - met at tt: CM errors 6.2 and 4.9 mV, least saturation margin 0.30 V
   * - A3
     - A floating C1 sees half the differential current, so sized as Gm1/C1 the loop is 2x slow and
       out of the trim's reach.
     - high
     - w1 = Gm1/(2 C1), w2 = Gm2/(2 C2); each CM loop compensated on its own node.
     - int1_ac (row fu1_tt), cmfb1_stb, cmfb2_stb
     - met: f_u1 2.048 MHz at tt (CI-2)
   * - A4
     - Loads carrying the DAC's common-mode current add 31 uV of noise.
     - medium
     - DAC tails on the rail opposite the quad's degeneration.
     - noise (split by group)
     - printed; the noise row is not met yet (D2)
   * - A5
     - The quad's output sign is the reverse of a plain pair's; wired alike, the loop reads 0.375 or
       latches.
     - high
     - One polarity convention: OUTP rises with INP, D = 1 sinks from OUTP.
     - rows gm1_sign, gm2_sign, gmr_sign; density rows
     - met (CI-2)
   * - B1
     - Same cause as A1: f_u1 31 % low, beyond the trim's reach.
     - high
     - As A1 and A3.
     - int1_ac, trim_ugf
     - int1_ac met; trim_ugf not built yet
   * - B2
     - StrongARM metastability moves the NRZ edge by tau ln(1/v2) and caps SNR near 50 dB.
     - high
     - Retiming D latch transparent while CLK is low; Rz compensates the fixed delay.
     - comp_edge (row edge_spread)
     - met: 2.88 to 4.10 ps (CI-2)
   * - B3
     - A tail-less quad at one fixed input CM is nearly off at ss_cold and saturates its loads at
       ss_hot.
     - high
     - A replica half quad makes VCMI; every source rides on it.
     - int1_dc (row iq) at every corner
     - met: 54.1 to 67.1 uA (CI-2)
   * - B4
     - The bitstream carries w1 Ts V_FS/V_FS2 and the loop delay, not w1 alone.
     - medium
     - Fixed delay, Gm1 R1 = 1, V_FS2 = I_T2/Gm2, NTF family frozen at typical values.
     - trim_ugf and procedure tests
     - not built yet
   * - B5
     - The procedure calls an end code trimmed on a part out of range.
     - medium
     - A clear error beyond 3 % or when every code is refused.
     - procedure tests
     - not built yet
   * - C1
     - R1, DAC and load noise reach 53 to 75 uV.
     - high
     - R1 about 10 kOhm, degenerated DAC tail, DAC on the opposite rail.
     - noise row with its split
     - not met (D2, D3)
   * - C2
     - NTF (1 - z^-1)^2 at OSR 32 gives 54.5 dB SQNR, below the 55 dB row.
     - high
     - Resonator Gm_r from v2 into C1.
     - model tests
     - not built yet
   * - C3
     - Trim fit scatter and delay error read as 8 to 11 % in a.
     - medium
     - One shared delay, a tied across codes, 2^16 bits a capture.
     - procedure tests
     - not built yet
   * - C4
     - The density budget left out load mismatch and the Gm1 R1 deficit.
     - medium
     - Loads of 300 um2 or degenerated; Gm1 R1 = 1.
     - density_mismatch
     - met: 0.6175 to 0.6225 in 5 samples (CI-2)
   * - C5
     - CI time exceeded 200 core-minutes.
     - medium
     - mod_dc from a preset operating point; faults on short benches.
     - README results (wall time of the run)
     - met in CI-2 (21 min); to be re-measured
   * - R1
     - At ss_cold and 3.0 V with VCMI near 0.4 V, the quad's drains must stay below about 1.0 V while DAC1
       needs at least 0.8 V under v1's low peaks; the HD3, Gm and DAC benches hold the outputs at VCM1 and
       do not see it.
     - high
     - VCM1 = 0.3 VDDA, wide quad devices for a low Vsg, DAC1 degenerated; the margins are printed at the
       swing peaks at every corner.
     - int1_dc (row quad_headroom), vtoi_dc (row dac1_compliance)
     - met: 60 mV at ss_cold, 0.08 % (CI-2)
   * - R2
     - A quad current fixed from IBIAS while I_T1 follows VREF/Rrep(code) leaves the loads with no current at
       code 0 on a fast die, and pulls VCMI near ground at code 15 and ss_cold.
     - high
     - The VCMI replica's current comes from vtoi (0.75 I_ref).
     - int1_dc (row iq); modulator at codes 0 and 15 at the extreme corners
     - row met; make codes (commit 49fc043): density met at ss_cold and ff_cold at code 0 (0.6250, 0.6175) and
       at ff_cold code 15 (0.6225); the loop start is missed at code 0 (CM2 shift 13.7 and 59.5 mV, |v1| 0.69 V at
       ff_cold); ss_cold code 15 stopped on a collapsed timestep at 36 ns (listed in pending)
   * - R3
     - The start-up bench times settling against the final values, so a circuit that settles in a dead state
       passes.
     - medium
     - Settling is also checked against the intended state; a run that misses it prints a failing figure.
     - startup (reached, settle_us)
     - met in CI-2; the bench is rebuilt under D6
   * - R4
     - A signed unity-gain error passes max = 5 however slow the trimmed loop is.
     - medium
     - The trimmed error is 100 abs(f_u1/f_design - 1).
     - trim_ugf
     - not built yet

Second round: the first cut on transistors
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 22 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - DAC switches driven rail to rail, D/DB crossing at 3.16 V: both in triode at every transition, a
       1 kOhm path OUTP-OUTN, 0.48 pC/V per transition, a 15 uS leak across C1 (int1 DC gain about 16 dB).
     - high
     - Low-swing switch drive; the conducting switch saturated and serving as the tail's cascode.
     - dac_charge (charge exchanged per transition with the outputs 0.37 V apart)
     - met at every corner after the DAC2 driver repair (tt run and corner runs of ``signoff sim``):
       DAC1 0.23 to 0.68 %, DAC2 0.24 to 0.67 %, worst at ss_hot; the planted fault dac1_rail_drive
       (DAC1 driven rail to rail, gates crossing at 3.57 V at ff_cold) fails dac1_charge at every corner
   * - D2
     - Noise 126.6 uV at ss_hot, 117.7 uV of it the unfiltered reference chain.
     - high
     - One filtered gate node for both DAC tails with a start-up and code-change bypass; degenerated mirror.
     - noise (row noise, split by group)
     - noise row met: 25.4 to 37.9 uV over the corners; with VBH filtered too the reference chain gives 1.8 to 2.0 uV against its own 5 uV row (``signoff sim`` runs at each corner), met
   * - D3
     - Without the reference chain, 46.6 uV at ss_hot: a pass with 7 % margin at best.
     - high
     - R1 halved with I_T1, I_q and C1 scaled; int2 scaled too.
     - noise split at every corner
     - met: at ss_hot R1 17.9, DAC1 20.0, loads 15.8, quad 12.5, int2 17.6 uV
   * - D4
     - DAC1 tail and reference leg in triode at ss_hot (Vds 0.144 V, Vdsat 0.20 V).
     - high
     - The switch as cascode; stack sized at code 2.
     - dac_headroom (tail, switch and reference-leg margins at codes 2, 8, 13)
     - met: least margin 13 mV (ss_hot, code 2)
   * - D5
     - VDDD absent: level shifters rest with both outputs high, every ladder open, the bias dead.
     - high
     - A VDDD detector in trim_ls forces code 8 from VDDA alone.
     - trim_dc (row trim_vddd_absent), startup_vddd (row startup_vddd_late)
     - trim_dc met at every corner; startup_vddd 3.625 us at ss_cold and 3.0 us at ff_cold (trtol 7)
   * - D6
     - The start-up bench stopped at 7 us and searched back from 6.75 us, so it could never print over
       5.85 us; IBIAS ideal from t = 0.
     - medium
     - 20 us run, 8-cycle windows, a trend check on the last quarter, a failing figure when not settled,
       IBIAS ramped with VDDA.
     - startup; benches/settle.py with known-answer tests
     - rebuilt; it showed 18.5 us at tt in CI-3 from CM2's ripple in 8-cycle windows, traced to the R2 tap
       switches' wells on Gm2's tail node (design notes); with the wells on VDDA, the DAC2 gate fix and the
       smaller comparator pair the bench reads 3.5 us at tt, 3.875 us at ss_cold and 3.0 us at ff_cold in CI-7;
       at ss_hot the deck stops on a collapsed timestep at 0.673 us, so the row is pending
   * - D7
     - mod_dc's operating point fell back to ngspice's transient solution (SR latch metastable, D = DB).
     - medium
     - Both latches and both integrators start from consistent initial conditions; 100 settling cycles.
     - mod_dc (rows mod_start_cm1, mod_start_cm2, mod_start_v1)
     - met at tt: CM shifts 0.2 and 0.8 mV, v1 0.27 V at cycle 100; corners in the sign-off run
   * - D8
     - The whole loop with a tone stopped on 'timestep too small' after 797 cycles with KLU.
     - high
     - Find the cause; the loop must run 4096 cycles at tt and ss_hot.
     - tone run (make target)
     - cause found in the StrongARM (see the design notes): trtol 3; the tt tone run of commit a2257f8 (gear
       with KLU) ran 4196 cycles (README). Open again: with the loop deck trapezoidal and without KLU, the tt
       tone run of commit e82b30e stopped at cycle 1001 (15.64 us, collapsed timestep); ss_hot not run
   * - D9
     - The quad's own cross-coupled P3/P4 loop had no stability figure.
     - medium
     - Show it.
     - quad_stb (Gm1 transfer peaking up to 100 MHz)
     - met: no peaking of the degeneration voltage at any corner; the Gm1 current rises 2.1 to 2.6 dB near 95 MHz without resonance
   * - D10
     - The crossings of the specification's ranges were neither run nor listed.
     - medium
     - Run them outside CI.
     - make crossings
     - run (commit 49fc043), failures listed in pending: dac_margin -0.4 mV at ff_hot_3v0; at ss_bcs int2_dc and
       trim_dc without an operating point, quad_headroom -4.3 mV and the noise deck's bias broken;
       reference_noise at every crossing
   * - D11
     - Gm2 R2 spreads 2.3 % against 1.5 % in the trim residual; CMFB1's network adds 3.6 % to C1; int2 DC
       gain 34 dB.
     - medium
     - Gm2 R2 within 1.5 % or carried by the procedure's NTF family; C1 sized with the network; 40 dB.
     - int2_dc (gm2_r2_trim, dc_gain rows), int1_ac
     - met: Gm2 R2 0.9787 to 0.9840 at the trimmed codes; int2 gain 47.4 to 49.8 dB; C1 7.52 pF sized with the network (f_u1 2.021 MHz at tt)
   * - D12
     - Rows noise_dc1/noise_dc2 could not fail; the noise split scaled group totals by one ratio; the settling
       search, offset flip and loop-probe arithmetic had no known-answer tests.
     - low
     - CM errors and saturation margins as the noise deck's rows; per-device input-referred totals; tested
       scripts for settling and loop gain; loop-sign rows; real gate loads in trim_dc; wire estimates.
     - tests/test_settle.py, tests/test_loop_gain.py, tests/test_noise_split.py; rows noise_cm1, noise_cm2,
       noise_sat, cmfb1_sign, cmfb2_sign, vtoi_sign
     - met
   * - D13
     - The transistor tone run gave 41.9 dB SNDR at -12 dBFS against 52 to 55.5 dB for the ideal loop with
       the circuit's coefficients.
     - high
     - Diagnose with the tone run and the block benches.
     - make tone; make ideal (the loop's equations, model/saffron); tools/loop_fit.py on mod_dc
     - open: the loop's equations with the circuit's coefficients at tt give 60.6 dB on the tone run's 4096
       bits at the planned 0.535 Ts delay, but the DAC edge comes at 0.60 to 0.65 Ts, where they give 53 to
       57 dB; a2257f8 gave 50.0 dB on transistors. Rz Gm2 0.8 would recover about 2 to 4 dB in the equations;
       tried in a copy, not kept because the start-up decks stopped (design notes)

Third round: the revision plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 22 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - At ss_hot the trim picks code 2 or 3; the tail's degeneration grows to 0.38 V and the stack no longer
       fits under v1's 0.715 V low peak.
     - high
     - Size the stack at code 2 (about 0.24 V of degeneration at code 8).
     - dac_headroom at codes 2, 8 and 13
     - met: dac_headroom at codes 2, 8 and 13, least 13 mV
   * - E2
     - Twice the quad current in the same devices lifts each Vgs by 60 to 76 mV at ss_cold; quad_headroom
       goes negative.
     - high
     - Double the quad and replica widths.
     - int1_dc (row quad_headroom)
     - met: quad_headroom 27 mV at ss_cold, code 2 (thin)
   * - E3
     - A bypass on a fixed one-shot opens before the chain regulates on slow ramps and never re-fires after
       a dip.
     - high
     - Release on a supply-good detector plus 5 us, re-armed by a dip; code-change pulse.
     - start-up cases at 1 us, 100 us and 1 ms ramps and a dip; code-change row
     - met at every corner: 100 us and 1 ms ramps and the dip settle at once (the bypass holds VBDF on VBD until about 0.1 to 0.6 ms after the ramp); the dip did not drop GOOD, so the re-arm was exercised only by the ramps; code steps within 0.09 % after 10 us
   * - E4
     - int2 left unscaled keeps 20 uV and the total at 37 to 38 uV.
     - medium
     - Scale int2 with int1.
     - noise split
     - int2 17.6 uV at ss_hot against its 14 uV share; the total meets the row
   * - E5
     - VCM1 cannot fix E1 and E2 together.
     - medium
     - E1 and E2 fixed separately.
     - both margins printed
     - met: both margins printed at codes 2, 8 and 13

Fourth round: the revision as built
-----------------------------------

The fourth reviewer got the specification, section 9 of the plan and the concrete numbers of this revision
(R1 5 kOhm, I_q 120 uA, DAC units of 10 uA on 24 kOhm, a low-swing drive from a buffered VBC, a MOS
pseudo-resistor of 300 MOhm or more into 30 pF on one gate node VBDF, a bypass on a supply-good detector
plus 5 us and a code-change pulse, int2 with R2 10 kOhm). Where the design departs from section 9, this table
says why.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 22 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - With the tail drain V_X at 0.46 V the DAC1 tail is in triode at code 2, ss_hot (Vds 0.148 V, Vdsat
       0.221 V at 11.5 uA): the unit current moves 0.37 per volt of V_X, and DAC1's output conductance
       (1.75 uS) caps int1's DC gain near 42 dB and depends on the bit.
     - high
     - V_X near 0.55 V at code 2 (VH 1.33 to 1.37 V), leaving 50 to 65 mV under the 0.715 V low peak.
     - dac_headroom at codes 2, 8 and 13
     - met: the switch-level generator tracks the tail drain with the code; margins 13 to 47 mV over the corners
   * - F2
     - The pseudo-resistor is 1.6 TOhm at ss_hot, so 8 fA of junction leakage from an off bypass switch sets
       VBDF 13.7 to 44 mV below VBD: I_T1 2.6 to 10.7 % low, density at +0.25 FS at 0.640.
     - high
     - Every device on VBDF in an n-well held at VBD; the bypass a PMOS in that well.
     - a VBD - VBDF figure from .op at every corner
     - met: VBD - VBDF under 0.0001 mV at every corner (row vbdf_offset)
   * - F3
     - A zero-biased pseudo-resistor gives time constants of seconds to hours; VBDF holds a stale value
       (2.8 % of I_T1 after 20 K of self-heating).
     - medium
     - A biased pseudo-resistor between 0.3 and 30 GOhm at every corner; V_X in the supply-good condition.
     - pseudo-resistance and time constant printed at every corner
     - met: pseudo-resistance 1.3 to 4.3 GOhm, pole 1.2 to 3.9 Hz; the tail drain is in GOOD; the 85 C recovery transient is not run
   * - F4
     - Gm2 R2 spreads 4.3 % with a plain degenerated pair at gm R2 >= 10; the trim residual becomes 7.3 %.
     - high
     - Local feedback in the Gm2 pair (loop gain 28 or more at ss_hot, code 2), or the procedure's NTF family
       carries the measured Gm2 R2.
     - int2_dc (row gm2_r2_trim)
     - met with a boosted pair: spread 0.54 % (row gm2_r2_trim)
   * - F5
     - After scaling, V_FS2 = 0.268 V_FS and w2 Ts = 0.443 instead of 0.30 and 0.40.
     - medium
     - C2 and Rz sized from the measured Gm2; V_FS2 near 0.27 V_FS left to the model's check.
     - int2_dc (w2 Ts, V_FS2/V_FS, Rz Gm2 printed)
     - C2 1.885 pF: w2 Ts 0.405 and Rz Gm2 0.61 at tt; V_FS2 = 0.255 V_FS is left to the model to check
   * - F6
     - Doubling the current while halving R2 keeps Gm2 r_o, so int2's gain stays near 35 dB.
     - low
     - Cascoded or longer loads.
     - int2_dc (int2 DC gain row)
     - met: 47.4 to 49.8 dB (row int2_gain)
   * - F7
     - I_ref spans 27.6 to 60.8 uA over codes and passives, not 30 to 55 uA.
     - low
     - Size vtoi for it.
     - vtoi over codes at the crossings
     - vtoi sized for the range; a sweep over the codes at the crossings is not run

Fifth round: the repaired loop and the drawn core
-------------------------------------------------

Reviewers read the netlists and run logs of the repaired loop and made their own single-corner runs (G1 to
G9); one more read the plan's revision 3 by hand (H1 to H5). The redesigned trim decoder then had a fresh
reviewer of its own, who simulated its power-up, code-change and pin cases (J1 to J4). J5 was found while H4
was built, and K1 in a read of the README against the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 22 16 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - The "timestep too small, trouble with node ibias" stops are Newton divergence in the comparator's
       latches during a slow decision: an iterate runs to 1e12 V, PSP returns NaN and every retry starts
       from it.
     - high
     - Wiring estimates on every regenerative node, and chgtol 0.05 fC in the shared solver settings of the
       clocked decks (benches/loop_solver.inc), which keeps the step below the trapezoidal rule's pole at
       h = 2C/gm; KLU, trtol 3, gear and rshunt taken out.
     - comp_stress (make stress), startup at every corner, mod_dc
     - met: startup on the extracted core 3.375 us (tt), 3.625 (ss_cold), 3.75 (ss_hot) and 3.0 us (ff_cold) (CI-18); comp_stress ran at tt, ss_cold and ff_cold
       and stopped at ss_hot at 14.19 us with 0.05 fC (0.01 fC ran at all four but cost 30 % more a
       cycle); KLU, trtol 3, gear and rshunt are out. A stop stays possible, not likely (design notes)
   * - G2
     - Magic's 200 capacitor-only resistor-body nodes, tied to ground by 1e15 Ohm, send every operating
       point on the extraction into gmin stepping.
     - high
     - The project's extraction folds each body onto its resistor's ends and names the resistors as in the
       schematic; int1_core's layout key in the loop configuration.
     - every bench that holds int1_core, on the extraction
     - met: int1_dc, int1_ac, gm1_hd3, noise, vtoi_dc, dac_headroom, int2_dc at tt and ss_cold with the
       schematic's figures; the loop configuration simulates the extraction
   * - G3
     - The DAC edge comes at 0.63 to 0.65 Ts; Rz Gm2 = 0.61 was chosen for 0.535 Ts.
     - medium
     - Rz Gm2 near 0.8 and a faster switch drive.
     - make tone against the loop equations; mod_dc's loop-start rows at every corner; rz_gm2_trim
     - partly met: Rz Gm2 0.80 at every code (H1), kept at 0.8 over 0.7 for ff_cold's untrimmed bursts
       (make ideal, design notes revision 6); the faster drive puts DAC1's current crossing 1.53 to
       1.55 ns after CLKIN at tt (0.60 Ts) and 2.01 to 2.04 ns at ss_hot (dac_charge). make tone is not
       run on these circuits
   * - G4
     - DAC2's gate lines step v2 by 3.5 mV towards each new bit.
     - medium
     - Neutralise, and a row on the step.
     - v2_step (row dac2_v2_step)
     - met: 84u dummies on DAC2's outputs, 0.046 to 0.314 % of Rz I_T2 at the four corners in CI-19,
       against 3.8 to 4.7 % before (v2_step, schematic, code 8)
   * - G5
     - The loop loses 2.5 dB against its equations with a tone only; the resonator reads 0.027 in the loop
       against 0.0357 on int2_dc.
     - medium
     - Find the tone-only loss; check the resonator over 400 cycles.
     - make tone and the model's spectrum
     - partly met: the resonator reads 0.0358 of Gm1 over mod_dc's 400 cycles once tools/loop_fit.py
       carries DAC1's memory of the bit before last, and neither compresses nor rectifies; Gm2 leaves
       saturation at the tone's peaks in the kick half (at most 0.5 dB in the equations, pending
       review_G5_gm2_headroom); a 4096-bit run scatters by 1.2 dB against the equations' phases. make
       tone is not run on these circuits
   * - G6
     - tt and ss_hot differ by their untrimmed coefficients, not their circuits.
     - medium
     - Judge the loop at the code the trim picks.
     - make tone at tt and ss_cold's code 3; int2_dc at the trimmed code
     - partly met: int2_dc prints Rz Gm2, w2 Ts and Gm_r at the trimmed code; make tone runs tt and
       ss_cold at code 3 and is not run yet
   * - G7
     - With v2's common mode at 0.58 to 0.68 V the StrongARM did not resolve in 7 ns.
     - medium
     - Regeneration over the CM range start-up and ss_cold reach.
     - comp_regen (rows comp_regen, comp_regen_bits, comp_regen_cm_low)
     - open: the StrongARM is PMOS-input and decides within 4.54 ns at ss_cold from 0.04 to 1.78 V, but
       at ff_cold and tt inputs near 1.5 mV at 0.47 to 1.09 V go undecided on the bench (DAC2's tails
       off), pending with three attempts
   * - G8
     - A loop run is 1.6 s a clock cycle, 34 % of it trim_ls's 236 static MOS; the start-up record is 20
       us; .ci/run renices every ngspice process on the machine.
     - medium
     - trim_ls in 166 MOS (ratioed NOR4 decoder, RC code-change timer); an 11.5 us start-up record; the
       late-VDDD, ramp and dip cases on the bias-chain deck; pivtol 1e-18 for the LU fill at -40 C;
       .ci/run keeps one run a core going (tools/run_queue.py), touching only its own build folder.
     - CI wall time and CPU-minutes in the README
     - open (pending ci_time): CI-18 took 5386 s and 622 CPU-minutes on 8 cores; CI-21 (revision 6)
       6528 s and 843 CPU-minutes, and revision 6's landing runs did not end within 7200 s; mod_dc now
       runs at reltol 2e-3 (13 to 22 % fewer iterations) and comp_regen at 100 ps steps; with KLU in five
       decks CI-24 took 6216 s and 775 CPU-minutes, against the 45-minute aim
   * - G9
     - The start-up benches drive CLK at the full supply while VDDA ramps.
     - low
     - The bench's clock source follows VDDA.
     - startup
     - met: startup_loop.inc drives CLK from a source scaled by VDDA
   * - H1
     - Rz is fixed while R2 is on the trim code, so Rz Gm2 moves as 1.04^(8-k).
     - medium
     - Rz and Gm_r's resistor on the trim code.
     - int2_dc at the trimmed codes (rows rz_gm2_trim, gmr_track)
     - met: Rz and Gm_r's resistor are ladders on the SEL lines; Rz Gm2 0.799 to 0.807 and Gm_r R2
       within 1.1 % of code 8's at the trimmed codes (int2_dc, schematic, four corners)
   * - H2
     - A model checked only at DC can pass the sndr row while the transistors miss it.
     - high
     - The model's SNDR against make tone at two corners.
     - make tone beside the model
     - open: the model is not built; Gm_r under v2's in-loop waveform checked (G5)
   * - H3
     - The budgets do not hold as priced: cost without KLU and on the extraction unmeasured, slow ramps
       with the clock running would be thousands of cycles.
     - medium
     - Measure first; slow ramps, dips, late VDDD and code steps on the bias-chain deck.
     - CI wall time and CPU-minutes; design notes (revision 5)
     - measured (design notes, Sign-off cost, revision 5): 2.6 s a cycle at tt and 7.1 to 7.5 s at
       ss_cold on the extraction without KLU; the ramps, dip, late VDDD and code steps run on the
       bias-chain deck; the budget of 5 minutes a loop run is not met (pending ci_time)
   * - H4
     - A release 0.1 to 0.7 ms after the chain regulates lies outside every record, and the part is off its
       noise row until then.
     - high
     - Release 5 to 8 us after the chain regulates by an rppd and cap_cmim timer; the start-up figure taken
       after the release; a row on I_T1's step at the release.
     - startup (release_step row), ref_ramp100u, ref_ramp1m, ref_dip, startup_vddd, code_step
     - open (pending row release_step): three attempts in the design notes (revision 5); the best, a
       910 kOhm rppd timer with a drift re-arm, released 9.43 us (ss_cold) and 6.90 us (ff_cold) after
       VDDA reached 90 % with steps of 0.084 and 0.094 %, but broke the noise deck's operating point at
       ff_cold, so it is on the branch vtoi-release-drift and the landed release still comes 0.1 to 0.7 ms
       after GOOD. The ramps, dip, late VDDD and code steps run on the bias-chain deck.
   * - H5
     - No record prints v2's lowest common mode in start-up; overload is a second route to a low CM.
     - medium
     - Print it; an overload row.
     - startup's v2cm_min; comp_regen; mod_overload (row overload_recovery)
     - partly met: startup prints v2's lowest CM (0.138 V at ss_cold on the NMOS-input comparator);
       overload recovery 10 cycles at tt (mod_overload); CI-19 at every corner; the regeneration rows
       are pending (G7)
   * - J1
     - A trim bit that changes and changes back within 0.5 to 1 us ends the CHG pulse 30 to 50 ns after the
       second change, while VBD1 still moves: I_T1 held 9.4 % off at tt for milliseconds (2 to 15 to 2, 0.5
       us apart).
     - high
     - A PMOS from VDDA on each timer node, gated by the opposite bit line, so a timer node follows its
       bit's rise at once and every edge gets a whole pulse.
     - code_step (toggle 13 to 2 to 13, 0.5 us apart, row code_step_toggle)
     - fixed in the circuit; code_step_toggle reads 0.072 % at ss_cold (CI-17, met), but with the filter still
       bypassed through the later steps (code_step_released pending), so the released case waits for H4
   * - J2
     - code_step never released the filter: the transient operating point left the old delay timer near 0
       V, so the steps tested only the bypass.
     - medium
     - A released-filter guard in code_step (row code_step_released) and the early release of H4.
     - code_step (released_frac)
     - open (pending row code_step_released): with the landed release the filter is bypassed through the
       later steps (released_frac about 0); it waits for H4
   * - J3
     - A pin driven high while VDDD is absent pulls its XB low while FORCE pulls X low: no tap (NAND4) or
       two taps (NOR4) selected.
     - medium
     - A VDDD-gated NMOS in series with each pin pull-down.
     - trim_dc (VDDD absent); a tester-driven pin case is not a bench yet
     - fixed in the circuit; the case with a pin high and VDDD absent is not simulated by a bench
   * - J4
     - Input thresholds at ss_cold are 0.78 V high and 0.23 V low at 1.08 V, and the pin sinks the level
       shifter's flip current (a 30 kOhm driver leaves a falling bit stuck).
     - low
     - State VIL, VIH and the driver impedance in the datasheet.
     - datasheet
     - open: the datasheet is not written
   * - J5
     - (Found while building H4.) GOOD rises while VREF still ramps on the 100 us and 1 ms benches (VREF
       0.39 V at GOOD on the 100 us ramp at ss_hot); the pseudo-resistor cannot follow a rise, so a release
       5 to 8 us after GOOD alone would hold the DAC tails far off.
     - high
     - A drift detector (VBDF more than 2 to 3 mV from VBD1) restarts the release timer; the bypass gate
       rises over about 1 us so that the switch charge does not trip it.
     - ref_ramp100u, ref_ramp1m, code_step
     - open with H4: the drift detector is in the third release attempt only (branch
       vtoi-release-drift), not in the circuits
   * - K1
     - Fast transistors at 85 C read -58.0 dBc HD3 (gm1_hd3, extracted, 3.0 and 3.6 V) against -67.97 dBc
       printed unqualified, and the README gave no pin levels (a VDDD-level clock leaves CLK at 0 V).
     - medium
     - README pin table, HD3 scoped to the sign-off corners
     - README
     - met

Departures from the revision plan
---------------------------------

- The switch gates' high level comes from a generator that stacks a switch replica on a replica of the
  degenerated tail, so the tail drain follows the code and the corner (F1), rather than from a plain copy of
  VBC; the DAC switches' low level is about 0.7 V, not VSSA, so the gates swing about 0.6 V.
- Gm2 is a boosted degenerated pair (a sense device and a 1:2 degenerated mirror drive the main device's gate),
  because a plain pair cannot hold Gm2 R2 within 1.5 % (F4); its own noise puts int2 at 17.6 uV at ss_hot.
- CMFB2 has an integrating path beside the proportional one, because DAC2's current follows VREF/Rrep and the
  loads follow IBIAS.
- The bypass of the gate-line filter opens 0.1 to 0.7 ms after the chain regulates, not 5 us: the delay is a
  23 nA current into 10 pF so that it also covers a reference that is still rising at the end of a slow ramp.
  The start-up row is unaffected, because the bypass holds VBDF on the regulated VBD until then.
- Two lines are filtered, not one. The switch-level generator's noise reached the DAC current through the
  switch gates (the conducting switch is the tail's cascode), so VBH has its own pseudo-resistor into 5 pF
  beside the DAC tails' VBDF, on the same bypass. Without it the reference chain read 5.7 to 7.9 uV.
