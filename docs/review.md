# Review findings and the runs that show them

Each finding of the project's Design review table has a test or run here. Figures are from the full
sign-off run CI-2 named in the README (schematic netlists, all four corners unless a corner is named); the README's
table names the same run.

| ID | test or run | figure | status |
|---|---|---|---|
| A1 | int1_dc, row gm1_r1 (Gm1 R1 at code 8) | 0.9943 to 0.9956 over the four corners | met |
| A2 | noise: dc1_mv, dc2_mv (rows noise_dc1, noise_dc2), gain1_100k_db, gain2_100k_db | 0 mV and 0 mV; 29.2 dB from the input to v2 at 100 kHz (tt) | met |
| A3 | int1_ac, row fu1_tt (f_u1 at code 8 against 2.04 MHz) | 2.048 MHz at tt | met |
| A4 | noise: r1_uvrms, loads_uvrms, dac1_uvrms, reference_uvrms, rest_uvrms | tt: 20.5, 17.6, 20.8, 103.9, 21.4 uV | printed; the noise row is not met |
| A5 | rows gm1_sign, gm2_sign, gmr_sign; density rows at +0.25 FS | +1 at every corner; density 0.6175 to 0.6225 | met |
| B1 | int1_ac at tt; trim_ugf rows | see A3 | trim part not built yet |
| B2 | comp_edge, row edge_spread (DAC edge spread for 10 uV to 100 mV) | 2.88 to 4.10 ps | met |
| B3 | int1_dc, row iq (I_q with the source on VCMI, within 15 % of 60 uA) | 54.1 to 67.1 uA | met |
| B4 | trim_ugf rows; procedure test at the corner extremes | - | not built yet |
| B5 | procedure tests: out of range, every code refused | - | not built yet |
| C1 | noise row at every corner, with the split of A4 | 93.3 to 126.6 uV (limit 50) | not met |
| C2 | model test of SQNR with and without Gm_r; model_sndr | - | not built yet |
| C3 | procedure test on ss_hot and ff_cold model bitstreams | - | not built yet |
| C4 | density_mismatch (5 samples at tt) | 0.6175 to 0.6225 over the 5 samples | met |
| C5 | wall time of the sign-off run | sign-off step 1250 s, whole CI 21 min 16 s on 8 cores (CI-2) | met (aim 30 min, limit 60 min) |
| R1 | int1_dc row quad_headroom; vtoi_dc row dac1_compliance | P1 margin 60 mV at ss_cold; DAC1 loses 0.08 % at 0.7 V (ss_cold) | met |
| R2 | int1_dc iq at every corner; modulator at codes 0 and 15 at the extreme corners | I_q 54.1 to 67.1 uA at code 8 over the corners; I_q R1 = 0.600 V at codes 0, 7, 9 and 15 (tt, from int1_dc run by hand at those codes, not a committed bench) | modulator runs not made yet |
| R3 | startup: reached and settle_us | reached = 1 at all four corners; settle 2.12 to 5.83 us (worst ff_cold) | met |
| R4 | trim_ugf with an unsigned error | - | not built yet |
