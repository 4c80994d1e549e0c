# saffron-loop

saffron-loop is a second-order continuous-time delta-sigma modulator hard macro for the low-IF receive path of
a 2.4 GHz low-power radio on IHP SG13G2. It converts a 1 MHz band at a 64 MHz clock into a 1-bit stream, with a
full scale of 1.6 Vppd, from a 3.0 to 3.6 V supply over -40 to 85 C. Its input transconductor is a
current-feedback PMOS Caprio quad that forces the input voltage across an rppd degeneration ladder, so Gm1 =
1/R1. A replica of that ladder sets the DAC currents through a V-to-I, so the full scale is a resistor ratio, and
a 4-bit trim selects taps of every ladder together in steps of 4 %. Every device is sg13_hv, rppd or cap_cmim;
the circuits are hand-written SPICE for ngspice 45.

## Block diagram

```
            +------------- DAC1 (I_T1 = 160 uA) <------+------------ DAC2 (I_T2 = 20 uA) <-----+
            |                 +---- Gm_r <------------|-----------------------------------+   |
            v                 v                        v                                   |   |
 INP/INN -> int1_core: Caprio quad Gm1 = 1/R1 -> C1 -> int2_core: Gm2 -> C2 + Rz -> comparator (StrongARM,
 (on VCMI)  R1 ladders, Rrep, VCMI replica,    (v1)    (boosted pair on    (v2)   SR latch, retiming latch)
            loads, CMFB1                               R2 ladders, CMFB2)             |  D, DB
 VREF -> vtoi: VREF across Rrep(code) -> degenerated mirror -> reference leg -> VBD   +--> dac_drive -> G1P/N, G2P/N
         VBD -> pseudo-resistor (bypassed until GOOD + delay, and on CHG) -> VBDF -> both DAC tails
 T0..T3 (VDDD) -> trim_ls -> SEL0..15, SELB0..15 (VDDA) -> every ladder; CHG on a code change   D -> dout_buf -> DOUT
 IBIAS -> bias: IBN, VCM1 = 0.30 VDDA, VCM2 = 0.36 VDDA        CLK -> clkbuf -> comparator
```

### Pins

The macro's pins, with the values and levels that every testbench applies:

| Pin | Direction | Value or level |
|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V |
| VDDD | supply | 1.08 to 1.32 V, for the trim inputs only |
| INP, INN | input | gates, riding on VCMI; the results are with 1 kOhm and 1 pF on each pin |
| VCMI | output | the input common mode, for the driver's source |
| VREF | input | 0.8 V (full scale is 2 VREF, so 1.6 Vppd) |
| IBIAS | input | 10 uA sourced into the pin from VDDA |
| CLK | input | 64 MHz, VSSA to VDDA levels |
| T0..T3 | input | trim code, VDDD levels (T3 is the MSB) |
| DOUT | output | VSSA to VDDA levels, tested with 50 fF |

VREF sets the full scale through I_T1 = VREF/R1 with Gm1 = 1/R1, so a 1.2 V bandgap on VREF would give a
2.4 Vppd full scale and 240 uA in DAC1. CLK drives an inverter on VDDA, and a clock at VDDD levels does not switch
it, so the comparator never decides.

The cells are in `circuits/`, one subcircuit a file; `circuits/saffron_dsm.spice` wires them, and the floating
C1 (7.5 pF) and C2 (1.9 pF) with Rz are the cells `c1_float` and `c2_rz`. Rz is split around C2, and each half is
a ladder on the trim code with R2's ratios (8.2 kOhm in all at code 8), so Rz Gm2 stays at 0.80 at every code
(0.799 to 0.807 at the trimmed codes, int2_dc at the four corners). The resonator's degeneration is a ladder on
the same lines. The benches are plain ngspice decks in `benches/`, with their measurement
scripts beside them.

R1 is 5 kOhm at code 8 (Gm1 = 200 uS) with 120 uA in each side of the quad, and the DACs are built from one 10 uA
unit (an NMOS tail on 24 kOhm of rppd) whose conducting switch is its cascode; dac_drive gives the switches a low
swing (about 0.7 to 1.3 V) so that they stay saturated through a transition. Both DAC tails take their gate from
VBDF, a node filtered at about 2 Hz by a biased pseudo-resistor into 30 pF; a bypass holds VBDF on the reference
leg's gate from power-up until the reference chain regulates (plus a delay of 0.1 to 0.7 ms), after any supply dip,
and for about 5 us after every trim code change. The switches' high level VBH comes through a second pseudo-resistor
into 5 pF (7 to 25 Hz) on the same bypass, because the conducting switch is the tail's cascode and its gate noise
reaches the DAC current. trim_ls turns T0..T3 (VDDD levels) into the sixteen tap lines with four level shifters and
a tree decoder, 30 NMOS with a pull-up and an inverter a line (132 MOS devices in all), and selects code 8 from VDDA
alone while VDDD is absent. Gm2 is a degenerated PMOS pair whose source is held by a local boost loop, so Gm2 R2
stays within 0.6 % over the corners at the code the trim picks. The R2 tap switches sit in wells on VDDA rather than
on the pair's tail node, so that a common-mode step of v1 at a DAC1 edge does not have to charge 32 wells through
the pair, and the StrongARM has a PMOS input pair (8u/1u on a 10u/1u tail) so that it still regenerates when v2's
common mode falls in start-up or overload, and its kick on v2 is 21 to 34 mV (comp_edge). Each DAC2 output carries a
dummy switch whose gate is on the opposite line, which cancels the gate lines' coupling into v2 (v2_step).

The first integrator's core is drawn (`layout/int1_core.py`, kit PCells): the quad in common centroid with each
device in its own n-well, and the four ladders (R1 on each side, Rrep and the VCMI replica) as one array of rppd
strips in which every ladder has the same centroid in every row, with dummies. Rrep and the VCMI replica are four
R1 strips in series a segment, so their ratio to R1 is exactly 4 by construction. The core signs off on its own
with `signoff/int1_core.toml` (DRC, LVS and core_hd3 on Magic's extraction), and every bench of
`signoff/saffron.toml` that holds int1_core runs on its extraction: `make extract` writes Magic's netlist with
the fingers merged, each resistor body folded onto its two ends and the ladder segments under the schematic's
names (`tools/merge_fingers.py`).

The clocked decks (whole loop, start-up, comparator stress) share one set of solver settings,
`benches/loop_solver.inc`: trapezoidal integration, reltol 1e-3 and a charge tolerance of 0.05 fC, with no
trtol change and no shunt conductance. Every regenerative node carries a wiring estimate. The design notes
(revision 5) say why: the stops on collapsed timesteps were Newton divergence in the comparator's latches when a
step came near the trapezoidal rule's pole at h = 2C/gm, and a 1 pS shunt on every node had moved the DAC
current by 6 % at ss_hot. The clocked decks also set Sparse's absolute pivot threshold at 1e-18 in place of
1e-13: at -40 C the off devices' conductances fall below 1e-13 S, the off-diagonal pivots
taken instead fill the LU factors, and a loop cycle at ss_cold cost 2.3 times one at tt for the same iterations
(design notes, revision 6). mod_dc then reads `benches/loop_convert.inc`: reltol 2e-3 with a charge tolerance
of 0.025 fC, which keeps the floor of a small charge's error bound (reltol times chgtol) and takes 13 to 22 % off
its cycles. The start-up deck stopped on collapsed timesteps with it at ss_hot and ff_cold during the supply
ramp, and ngspice's own 10 fC stopped the start-up and a mod_dc run, so every other clocked deck keeps reltol
1e-3 and 0.05 fC (design notes, revision 6). The start-up, comp_regen, v2_step, dac_charge and int2_dc factor
with KLU in place of Sparse, for its cost alone: each gave the same figures with it at the four corners in 20 to
50 % less time. mod_dc and mod_overload keep Sparse, since KLU finds no operating point from their .ic state at
ss_cold, and so do the decks where KLU found another operating point (noise, int1_ac; design notes, revision 7).

![int1_core layout](doc/plots/int1_core_layout.png)

## Results

The figures below are from **CI-27**, `.ci/run` in a fresh clone of commit 2f55c96 (core_hd3 with the V-to-I's
starting guess, revision 9) with an empty HOME on 8 cores (2026-12-28, from 09:02). The loop's configuration ended
SIGNOFF OPEN: its spec section took 6566 s, its planted fault was caught (152 s), and every failed item is a row of
`signoff/pending` (the model, the trim procedure, the trim register logic, release_step, comp_regen,
comp_regen_bits, comp_regen_cm_low and code_step_released). `.ci/run` printed "sign-off: 6719 s wall time, 869
CPU-minutes (tests, layout and extraction included)" and exited 0 after 113 minutes; the drawn core's configuration
ended SIGNOFF PASS, with core_hd3 reading -72.11, -79.74, -67.97 and -75.74 dBc at tt, ss_cold, ss_hot and ff_cold.
It is not signed off: only SIGNOFF PASS is. The loop read a density of 0.6225 at the four corners and 0.6225 to
0.6250 in the five mismatch samples, 2.916 mW at tt, start-up settling in 3.375, 3.625, 3.75 and 2.875 us, and
overload recoveries of 5, 20, 2 and 1 cycles (tt, ss_cold, ss_hot, ff_cold), the figures of CI-26 (97b00ea, 9007 s
and 1102 CPU-minutes on a slower machine). A sign-off this long leaves little margin on the project CI's 7200 s
(`signoff/pending`, ci_time).

CI-18 (9144216, 2026-12-25) was the last fresh-clone run to pass before it (5386 s, 622 CPU-minutes). CI-24 failed
on cmfb2_stb's operating point at ss_cold, boost_pm at ff_cold and code_step at ff_cold, each mended in revision
7; the landing run of bc69f92 failed on gm1_hd3's mismatch sample 3 (no operating point, mended by the V-to-I's
starting guess), and the landing runs of 833b037 and 856bba9 did not end within the project CI's 7200 s (design
notes, revisions 7 to 9).

Every bench that holds int1_core ran on its extraction (`make extract`); signoff's netlist column reads
"schematic" for them because every other cell is its schematic. The figure is the worst over the four corners
(tt; ss_cold and ss_hot at 3.0 V; ff_cold at 3.6 V) or over the mismatch samples, as the row asks. The table is
written by `tools/results_table.py` from CI-27's own table, with hd3_gm1_stretch scoped to the four sign-off
corners.

| Row | Limit | Figure | Unit | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|
| hd3_gm1 | at most -58 | -67.97 | dBc | ss_hot | schematic | met on the schematic | CI-27 |
| hd3_gm1_mismatch | at most -58 | -72.04 | dBc | tt sample 1 | schematic | met on the schematic | CI-27 |
| hd3_gm1_stretch | at most -66 | -67.97 | dBc | ss_hot | schematic | met on the schematic (stretch), at the four sign-off corners only | CI-27 |
| density_tt | at least 0.61, at most 0.64 | 0.6225 |  | tt | schematic | met on the schematic | CI-27 |
| density | at least 0.61, at most 0.64 | 0.6225 |  | tt | schematic | met on the schematic | CI-27 |
| density_mismatch | at least 0.61, at most 0.64 | 0.6225 |  | tt sample 2 | schematic | met on the schematic | CI-27 |
| power | at most 5 | 2.916 | mW | tt | schematic | met on the schematic | CI-27 |
| ugf_trimmed | at most 5 | - | % | - | - | not measured | CI-27 |
| ugf_untrimmed | no limit | - | % | - | - | not measured (stretch) | CI-27 |
| sndr | at least 55 | - | dB | - | - | not measured | CI-27 |
| sndr_stretch | at least 60 | - | dB | - | - | not measured (stretch) | CI-27 |
| model_agree | at most 0.01 | - |  | - | - | not measured | CI-27 |
| noise | at most 50 | 37.2 | uVrms | ss_hot | schematic | met on the schematic | CI-27 |
| cmfb1_pm | at least 55 | 94.134 | deg | ss_cold | schematic | met on the schematic | CI-27 |
| cmfb2_pm | at least 55 | 71.262 | deg | ff_cold | schematic | met on the schematic | CI-27 |
| vtoi_pm | at least 55 | 82.262 | deg | ff_cold | schematic | met on the schematic | CI-27 |
| startup | at most 10 | 3.75 | us | ss_hot | schematic | met on the schematic | CI-27 |
| comp_offset | no limit | 5.8669 | mV | tt, sigma of 16 samples | schematic | measured on the schematic (stretch) | CI-27 |
| logic_bench | at most 0 | - |  | - | - | not measured | CI-27 |
| logic_reset | at most 0 | - |  | - | - | not measured | CI-27 |
| logic_route | at most 0 | - |  | - | - | not measured | CI-27 |
| logic_setup_slow | at least 0 | - | ns | - | - | not measured | CI-27 |
| logic_hold_slow | at least 0 | - | ns | - | - | not measured | CI-27 |
| logic_setup_fast | at least 0 | - | ns | - | - | not measured | CI-27 |
| logic_hold_fast | at least 0 | - | ns | - | - | not measured | CI-27 |

The HD3 figures hold at the four sign-off corners. With fast transistors at 85 C (3.0 and 3.6 V), HD3 sits at the
-58 dBc limit and the -66 dBc stretch row fails.

Project rows in CI-18, worst case: start-up 3.375 us (tt), 3.625 (ss_cold), 3.75 (ss_hot) and 3.0 us (ff_cold),
all with the extracted core; start-up with VDDD 5 us late 3.5 us (ss_cold) on the bias-chain deck; DAC1's and
DAC2's exchanged charge 0.69 % and 0.68 % (ss_hot); DAC stack margin 14.3 mV (ss_hot); quad input margin at the
-6 dBFS peaks 26.4 mV (ss_cold); Gm2 R2 0.9790 to its tt value 0.9829 at the trimmed codes; int2 gain 47.4 dB;
boost margin 62.0 deg; reference chain noise 1.83 to 1.99 uVrms; code steps within 0.094 % (15 to 2), 0.082 % (0
to 13) and 0.072 % (the 13-2-13 toggle) after 10 us, all with the filter still bypassed (code_step_released and
release_step are pending); the 100 us and 1 ms ramps and the dip settled at once; loop-start CM shifts within
0.94 and 7.9 mV and |v1| within 0.29 V over cycles 92 to 100 (corners and samples).

Revision 6 (this checkout) puts Rz and Gm_r's resistor on the trim code, the faster switch drive, DAC2's coupling
dummies and the PMOS-input StrongARM in. CI-19 (`.ci/run` in a fresh clone of commit 4701e5e, empty HOME, started
2026-12-26 17:48) reads, from its completed runs: Rz Gm2 at the trimmed code 0.8008 (tt), 0.7993 (ss_cold, code 3),
0.8069 (ss_hot, code 2) and 0.7993 (ff_cold, code 13), with Gm_r R2 within 1.1 % of code 8's; v2's step at DAC2's
edges 0.095, 0.046, 0.314 and 0.168 % of Rz I_T2 (at most 0.5); DAC2's exchanged charge at most 0.26 %; the
comparator's edge spread at most 3.94 ps; CMFB2's phase margin at least 72.1 deg; start-up 3.375, 3.625, 3.75
and 2.875 us (tt, ss_cold, ss_hot, ff_cold) with v2's lowest common mode 0.24 to 0.41 V; mod_dc a density of
0.6225 at tt, ss_cold, ss_hot and in the five mismatch samples, with transition densities of 0.69 to 0.75, power
2.91 mW at tt and loop-start shifts within 0.64 and 2.81 mV and |v1| within 0.28 V; overload recovery in 5, 20, 2
and 1 cycles (tt, ss_cold, ss_hot, ff_cold; at most 32). The regeneration rows miss and
are pending (comp_regen_bits: 22 undecided or wrong decisions at ff_cold and 2 at tt, on a bench that runs DAC2
with its tails off). The table above is CI-27's; in CI-27 the loop-start CM shifts are within 0.25 and 2.0 mV
and |v1| within 0.26 V (corners and samples).

The whole loop converts a -6 dBFS tone too, on earlier circuits (revision 4, schematic core, not in CI; the
tone runs of revision 6, at tt and at ss_cold's trimmed code 3, are not run yet):
`make tone` (4096 bits after 100 settling cycles, Hann window, bin 19 of 4096) gave 52.88 dB at -5.77 dBFS at tt
and 56.70 dB at -5.56 dBFS at ss_hot (commit 2901764, 2026-12-24). `make ideal` runs the loop's state equations
(`model/saffron/loop.py`) on the same conditions: with the circuit's coefficients at tt they give 60.6 dB at the
planned loop delay of 0.535 Ts, but the transistor loop's DAC edge comes at 0.60 to 0.65 Ts (`tools/loop_fit.py`
on mod_dc), where they give 57.0 to 53.0 dB. Revision 6 moves the DAC edge to about 0.60 Ts at tt
(dac_charge) and keeps Rz Gm2 at 0.80 at every code. The 3 dB aim is not judged yet (`signoff/pending`,
review_D8_D13 and review_G3_G7_H1_H2_H5).

### Crossings of the ranges

`make crossings` runs each block's shortest bench once at four crossings of the specification's ranges that the
sign-off corners leave out. The corners are added in `long/crossings.toml`, which includes the sign-off
configuration, and each crossing is its own `signoff sim` so that every verdict belongs to one corner. The
thirteen benches are int1_dc, cmfb1_stb, quad_stb, int2_dc, cmfb2_stb, boost_stb, comp_edge (comp_offset's
row needs mismatch samples), vtoi_dc, vtoi_stb, dac_headroom, dac_charge, trim_dc and noise, which judge 32 rows
at each crossing. Note that ss_cold_3v0 is exactly the sign-off corner ss_cold (ss, 3.0 V, -40 C, wcs
passives), so its figures repeat that corner's. The figures below are from one run of the four cases on commit
49fc043 (2026-12-23, 20:45 to 22:23, one core each, schematic netlists).

| Crossing | Process, supply, temperature, passives | Rows met | Rows missed: figure against limit | Netlist |
|---|---|---|---|---|
| ss_cold_3v0 | ss, 3.0 V, -40 C, wcs (VDDD 1.08 V) | 31 of 32 | reference_noise 5.92 uVrms against at most 5 | schematic |
| ff_hot_3v0 | ff, 3.0 V, 85 C, bcs (VDDD 1.08 V) | 30 of 32 | dac_margin -0.4 mV against at least 0 (DAC1 switch at code 2, I_T1 221.5 uA); reference_noise 7.75 uVrms against at most 5 | schematic |
| ss_bcs | ss, 3.0 V, -40 C, bcs (VDDD 1.08 V) | 21 of 32 | int2_dc and trim_dc gave no figure: their operating points failed ("trouble with node ibias" and "t0"), so gm2_sign, gmr_sign, int2_gain, gm2_r2_trim, trim_decode and trim_vddd_absent are not measured; quad_headroom -4.3 mV against at least 0 (VCMI 0.554 V); in the noise deck noise 5588 uVrms against at most 50, noise_cm2 -55.8 mV against -50 to 50, noise_sat -0.64 V against at least 0, reference_noise 514 uVrms against at most 5 | schematic |
| ff_wcs | ff, 3.6 V, -40 C, wcs (VDDD 1.32 V) | 31 of 32 | reference_noise 5.53 uVrms against at most 5 | schematic |

These runs predate VBH's filter (0a9ec23), which brought reference_noise to 1.84 to 2.02 uVrms at the sign-off
corners; the crossings have not been run again as a whole since. ss_bcs is the worst crossing. The operating points of int2_dc and trim_dc could not be solved, and the noise
deck's operating point is broken: a device of the quad, the first integrator's loads or Gm2's pair is 0.64 V out
of saturation, CM2 is 55.8 mV low, and 5547 uVrms of the noise comes from int2 devices outside the deck's named
groups, so that noise figure describes a failed bias point rather than the circuit's noise. cmfb2_stb still reads
65.7 deg there. The quad's input devices lose their margin at ss_bcs too, where the low rppd puts VCMI at 0.554 V
with 133 uA in each side. The causes are not diagnosed yet. The DAC1 switch margin at ff_hot_3v0 is a new
failure: the worst of the sign-off corners is 13 mV (ss_hot, code 2), and at ff_hot_3v0 the code-2 tail carries
221.5 uA. The closest passes are boost_pm at 61.3 deg against 60 (ff_wcs) and dac2_charge at 0.90 % against 1 %
(ff_hot_3v0). Every missed case stands in `signoff/pending` as a crossing_ row.

In revision 5 (the new trim decoder, the extracted core) int2_dc and trim_dc were run again at ss_bcs
(`signoff sim long/crossings.toml int2_dc trim_dc --corner ss_bcs`): both now find their operating points.
trim_dc decodes every code with no error, with and without VDDD; int2_dc meets gm2_sign, gmr_sign and int2_gain
(48.9 dB) but reads gm2_r2_trim 0.97463 at the deck's code 3 against at least 0.9754 (crossing_int2_dc_ss_bcs).

### Trim codes 0 and 15

`make codes` runs the whole modulator (mod_dc) at trim codes 0 and 15 at ss_cold and ff_cold. The code is the
deck parameter `code` (8 unless set, so mod_dc itself is unchanged) and reaches the trim pins through the same
1 kOhm sources, so a single case is `signoff sim signoff/saffron.toml mod_dc --corner ss_cold --at code=0`. The
figures below are from one run of the four cases on commit 1685761 (Rz 8.2 kOhm; 2026-12-25 23:48 to
2026-12-26 01:05, four cases at once on one thread each, alone on the machine; 43 to 78 minutes a case), with
int1_core's extraction and the loop solver settings of that commit (chgtol 0.05 fC).

| Case | Density (0.61 to 0.64) | start_cm1_mv (at most 10) | start_cm2_mv (at most 10) | start_v1_v (at most 0.5) | Power (mW) | Met |
|---|---|---|---|---|---|---|
| ss_cold, code 0 | 0.6225 | 0.87 | 2.92 | 0.304 | 2.78 | every row |
| ff_cold, code 0 | 0.6225 | 0.91 | 11.58 | 0.527 | 3.88 | density; loop start missed |
| ss_cold, code 15 | 0.6225 | 0.01 | 0.99 | 0.125 | 2.10 | every row |
| ff_cold, code 15 | 0.6225 | 0.51 | 1.30 | 0.265 | 2.93 | every row |

At ff_cold and code 0, the end of the trim range with the highest Gm at the corner with the shortest time
constants (w1 Ts 0.342 from `tools/loop_fit.py`, 1.7 times the design value), the loop swings in bursts up to
0.83 V on v1 over the whole run, so the loop-start rows miss (`signoff/pending`, code0_loop_start); the density
holds. ff_cold trims to about code 13. With Rz 6.2 kOhm (commit c63be52) the same case read 64.37 mV and 0.687 V.

## Running it

Both commands set up a fresh machine themselves (a Python venv with numpy, scipy, numba, pytest and matplotlib).
ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command must be on the machine.

```
make sim     # the whole modulator at tt: prints the density, writes doc/plots/mod_dc_tt.png
make test    # the tests of the project's measurement code
make extract # the drawn int1_core: Magic's extraction, and a copy with its fingers merged under the schematic's names
make tone    # the whole loop with a -6 dBFS tone, 4096 bits, at tt and at ss_cold on code 3 (about 2.5 hours)
make ideal   # the loop's equations on the tone run's conditions (IDEAL_ARGS="--rz-gm2 0.8" and so on)
make crossings  # each block's shortest bench at four crossings of the ranges (about an hour on 3 cores)
make codes      # the whole modulator at trim codes 0 and 15 at ss_cold and ff_cold (about 30 minutes on 4 cores, JOBS=4)
make stress     # 1280 comparator decisions near metastability at four corners, loop solver settings (about 20 minutes)
make trace      # build/osdi_trace.so: a wrapper around the kit's PSP library that reports wild Newton iterates
```

The project is signed off with `signoff`, a tool the project needs and does not contain: `signoff run
signoff/saffron.toml` runs every bench at the four corners and in the mismatch samples and holds each figure
to the specification's rows. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI (`.ci/run`) prints. `.ci/run` starts both configurations'
runs at once and keeps one ngspice run a core going (`tools/run_queue.py` holds the rest stopped), the start-up
and mod_dc runs first, so a machine with fewer cores takes proportionally longer.

The bitstream and both integrator outputs over the counted cycles of mod_dc at tt, from CI-19 (commit 4701e5e,
schematic cells with the extracted int1_core; `tools/plot_mod_dc.py`):

![mod_dc at tt](doc/plots/mod_dc_tt.png)
