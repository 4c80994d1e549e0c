"""First integrator's w1 Ts and loop delay fitted from a whole-loop run's waveforms (mod_dc.dat)."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from density import PERIOD, READ_PHASE, SETTLE_CYCLES, read_run  # noqa: E402

SAMPLES = 33


def cycle_means(time, values, edges):
    phase = np.linspace(0.0, 1.0, SAMPLES)
    return np.array([np.interp((edge + phase) * PERIOD, time, values).mean() for edge in edges])


def fit_first_integrator(time, dout, v1, v2, threshold, vfs=0.8, first=SETTLE_CYCLES):
    """w1 Ts, loop delay (periods), input and Gm_r/Gm1 from v1's change over each clock period.

    In the period after rising edge k the DAC holds the bit of edge k - 1 until the delay and the bit of
    edge k after it, so

        v1(k + 1) - v1(k) = w1 Ts (u - V_FS (d y[k-1] + (1 - d) y[k] + e y[k-2]) - (Gm_r/Gm1) <v2> - <v1>/A1)

    is linear in y[k-1], y[k], y[k-2], <v2> and <v1>; the first two coefficients give w1 Ts and d.
    The DAC's memory of the bit before last (e, isi2) is fitted because <v1> and <v2> follow that bit: without
    it, mod_dc at tt gave Gm_r/Gm1 0.022 and 1/A1 0.028 where the resonator's own current reads 0.0358.
    """
    last = int(np.floor(time[-1] / PERIOD - READ_PHASE)) - 1
    first = max(first, 2)
    if last - first < 50:
        raise ValueError(f"run covers {last - first} periods after cycle {first}, need at least 50")
    reads = (np.arange(last + 1) + READ_PHASE) * PERIOD
    y = np.where(np.interp(reads, time, dout) > threshold, 1.0, -1.0)

    edges = np.arange(first, last)
    step = np.interp((edges + 1) * PERIOD, time, v1) - np.interp(edges * PERIOD, time, v1)
    terms = np.column_stack([np.ones(edges.size), y[edges - 1], y[edges], y[edges - 2],
                             cycle_means(time, v2, edges), cycle_means(time, v1, edges)])
    if np.linalg.matrix_rank(terms) < terms.shape[1]:
        raise ValueError("the bitstream does not separate the terms (no transitions or a railed loop)")
    coefficients = np.linalg.lstsq(terms, step, rcond=None)[0]

    before, after = -coefficients[1], -coefficients[2]
    w1_ts = (before + after) / vfs
    if not w1_ts > 0:
        raise ValueError(f"fitted w1 Ts is {w1_ts:.4g}: the DAC does not oppose v1 (sign or data)")
    return {"w1_ts": w1_ts, "delay_ts": before / (before + after), "u_v": coefficients[0] / w1_ts,
            "gmr_ratio": -coefficients[4] / w1_ts, "leak1": -coefficients[5] / w1_ts,
            "isi2": -coefficients[3] / (w1_ts * vfs)}


def read_mod_dc(path):
    """Time, DOUT, v1 and v2 (differential) from mod_dc.dat's pairs of columns."""
    time, (dout, v1p, v1n, v2p, v2n) = read_run(path)
    return time, dout, v1p - v1n, v2p - v2n


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="mod_dc.dat of a mod_dc run")
    parser.add_argument("--vdd", type=float, required=True, help="the run's VDDA, for DOUT's threshold")
    arguments = parser.parse_args()
    time, dout, v1, v2 = read_mod_dc(arguments.data)
    for name, value in fit_first_integrator(time, dout, v1, v2, arguments.vdd / 2).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"loop_fit: {error}")
