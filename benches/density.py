"""Bit density of a mod_dc run (DOUT read once a clock period, after the falling-edge retiming) and its loop start."""
import os
import sys

import numpy as np

PERIOD = 15.625e-9
SETTLE_CYCLES = 100
COUNT_CYCLES = 400
READ_PHASE = 0.875
CHECK_CYCLES = 8


def read_bits(time, dout, threshold, period=PERIOD, first=SETTLE_CYCLES, count=COUNT_CYCLES):
    """The bits read at (k + READ_PHASE) periods, k = first .. first + count - 1."""
    reads = (np.arange(first, first + count) + READ_PHASE) * period
    if time[0] > reads[0] or time[-1] < reads[-1]:
        raise ValueError(f"run covers {time[0]:.3g}..{time[-1]:.3g} s, bits need {reads[0]:.3g}..{reads[-1]:.3g} s")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    return np.interp(reads, time, dout) > threshold


def bit_density(time, dout, threshold, **window):
    """Share of ones among the counted bits."""
    return read_bits(time, dout, threshold, **window).mean()


def transition_density(time, dout, threshold, **window):
    """Share of counted bits that differ from the bit before them."""
    bits = read_bits(time, dout, threshold, **window)
    return np.mean(bits[1:] != bits[:-1])


def window_mean(time, values, start, stop):
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, values)
    return np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start)


def loop_start(time, v1p, v1n, v2p, v2n, period=PERIOD, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """How far the loop still was from its steady state at the end of the settling cycles.

    Returns the shift of each integrator's output common mode from the last CHECK_CYCLES before the first
    counted bit to the last CHECK_CYCLES of the run (in V), and the largest |v1| in the cycles before the
    first counted bit (a railed first integrator sits near the supply).
    """
    end = (settle + count) * period
    if time[-1] < end:
        raise ValueError(f"run ends at {time[-1]:.3g} s, before cycle {settle + count}")
    early = ((settle - CHECK_CYCLES) * period, settle * period)
    late = (end - CHECK_CYCLES * period, end)
    shifts = []
    for plus, minus in ((v1p, v1n), (v2p, v2n)):
        cm = (plus + minus) / 2
        shifts.append(abs(window_mean(time, cm, *early) - window_mean(time, cm, *late)))
    inside = (time >= early[0]) & (time <= early[1])
    return shifts[0], shifts[1], np.max(np.abs(v1p - v1n)[inside])


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 10 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected time with DOUT, V1P, V1N, V2P and V2N from wrdata")
    return data[:, 0], [data[:, k] for k in (1, 3, 5, 7, 9)]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (dout, v1p, v1n, v2p, v2n) = read_run(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mod_dc.dat"))
    cm1_shift, cm2_shift, v1_peak = loop_start(time, v1p, v1n, v2p, v2n)
    print(f"density = {bit_density(time, dout, vdd / 2):.4f}")
    print(f"transitions = {transition_density(time, dout, vdd / 2):.4f}")
    print(f"start_cm1_mv = {1000 * cm1_shift:.4g}")
    print(f"start_cm2_mv = {1000 * cm2_shift:.4g}")
    print(f"start_v1_v = {v1_peak:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"density: {error}")
