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
            +------------- DAC1 (I_T1 = 80 uA) <-------+------------ DAC2 (I_T2 = 10 uA) <-----+
            |                 +---- Gm_r <------------|-----------------------------------+   |
            v                 v                        v                                   |   |
 INP/INN -> int1_core: Caprio quad Gm1 = 1/R1 -> C1 -> int2_core: Gm2 -> C2 + Rz -> comparator (StrongARM,
 (on VCMI)  R1 ladders, Rrep, VCMI replica,    (v1)    (R2 ladders, CMFB2)  (v2)   SR latch, retiming latch)
            loads, CMFB1                                                              |  D, DB
 VREF -> vtoi: VREF across Rrep(code) -> mirrors -> VBD1, VBD2, VBC, IQ (to VCMI)     +--> dout_buf -> DOUT
 T0..T3 (VDDD) -> trim_ls -> SEL0..15, SELB0..15 (VDDA) -> every ladder
 IBIAS -> bias: IBN, VCM1 = 0.30 VDDA, VCM2 = 0.36 VDDA        CLK -> clkbuf -> comparator
```

The cells are in `circuits/`, one subcircuit a file; `circuits/saffron_dsm.spice` wires them with the floating
C1 (3.64 pF) and C2 (0.82 pF) and Rz (13 kOhm, split around C2). The benches are plain ngspice decks in
`benches/`.

## Results

Every locked row of the specification, from one run: **CI-2** is `.ci/run` in a fresh clone of commit 8a2316c
(the revision before this table was written; it differs only in documents), on 8 cores (2026-12-23; the
sign-off step took 1250 s, the whole CI 21 min 16 s), which ended SIGNOFF OPEN. The
figure is the worst over the four corners (tt; ss_cold and ss_hot at 3.0 V; ff_cold at 3.6 V) or over the
mismatch samples, as the row asks. Every figure is from schematic netlists: the drawn and extracted first
integrator core, which the HD3 rows name, is not built yet. The table was written by `tools/results_table.py`
from that run's sign-off table.

| Row | Limit | Figure | Unit | Corner | Netlist | Status | Run |
|---|---|---|---|---|---|---|---|
| hd3_gm1 | at most -58 | -67.9 | dBc | ss_hot | schematic | met on the schematic | CI-2 |
| hd3_gm1_mismatch | at most -58 | -71.92 | dBc | tt sample 4 | schematic | met on the schematic | CI-2 |
| hd3_gm1_stretch | at most -66 | -67.9 | dBc | ss_hot | schematic | met on the schematic (stretch) | CI-2 |
| density_tt | at least 0.61, at most 0.64 | 0.6225 |  | tt | schematic | met on the schematic | CI-2 |
| density | at least 0.61, at most 0.64 | 0.6175 |  | ss_cold | schematic | met on the schematic | CI-2 |
| density_mismatch | at least 0.61, at most 0.64 | 0.6175 |  | tt sample 5 | schematic | met on the schematic | CI-2 |
| power | at most 5 | 1.5522 | mW | tt | schematic | met on the schematic | CI-2 |
| ugf_trimmed | at most 5 | - | % | - | - | not measured | CI-2 |
| ugf_untrimmed | no limit | - | % | - | - | not measured (stretch) | CI-2 |
| sndr | at least 55 | - | dB | - | - | not measured | CI-2 |
| sndr_stretch | at least 60 | - | dB | - | - | not measured (stretch) | CI-2 |
| model_agree | at most 0.01 | - |  | - | - | not measured | CI-2 |
| noise | at most 50 | 126.65 | uVrms | ss_hot | schematic | missed on the schematic | CI-2 |
| cmfb1_pm | at least 55 | 74.817 | deg | ss_hot | schematic | met on the schematic | CI-2 |
| cmfb2_pm | at least 55 | 65.817 | deg | ff_cold | schematic | met on the schematic | CI-2 |
| vtoi_pm | at least 55 | 82.246 | deg | ff_cold | schematic | met on the schematic | CI-2 |
| startup | at most 10 | 5.8344 | us | ff_cold | schematic | met on the schematic | CI-2 |
| comp_offset | no limit | 3.0151 | mV | tt, sigma of 16 samples | schematic | measured on the schematic (stretch) | CI-2 |
| logic_bench | at most 0 | - |  | - | - | not measured | CI-2 |
| logic_reset | at most 0 | - |  | - | - | not measured | CI-2 |
| logic_route | at most 0 | - |  | - | - | not measured | CI-2 |
| logic_setup_slow | at least 0 | - | ns | - | - | not measured | CI-2 |
| logic_hold_slow | at least 0 | - | ns | - | - | not measured | CI-2 |
| logic_setup_fast | at least 0 | - | ns | - | - | not measured | CI-2 |
| logic_hold_fast | at least 0 | - | ns | - | - | not measured | CI-2 |

Not met: the noise row (126.6 uVrms at ss_hot against 50; the reference chain that sets DAC1's current gives
most of it). Not measured because not built yet: the trim procedure (ugf rows), the model (sndr, model_agree)
and the trim register logic (logic_*). Each is a row of `signoff/pending`, with the drawn core, the datasheet
and the planted faults. The project's own rows (review findings: Gm1 R1, signs, quad current, f_u1, DAC edge
spread, noise-deck DC, tap decode, full-scale ratio, quad headroom and DAC1 compliance) were all met in the same
run; the review table, "Review findings and the runs that show them", lists them with their figures.

## Running it

Both commands set up a fresh machine themselves (a Python venv with numpy, scipy, numba, pytest and matplotlib).
ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command must be on the machine.

```
make sim     # the whole modulator at tt: prints the density, writes doc/plots/mod_dc_tt.png
make test    # the tests of the project's measurement code
```

The project is signed off with `signoff`, a tool the project needs and does not contain: `signoff run
signoff/saffron.toml` runs every bench at the four corners and in the mismatch samples and holds each figure
to the specification's rows. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI (`.ci/run`) prints.

![mod_dc at tt](doc/plots/mod_dc_tt.png)
