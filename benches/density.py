"""Bit density of a mod_dc run: DOUT read once a clock period, after the falling-edge retiming."""
import os
import sys

import numpy as np

PERIOD = 15.625e-9
SETTLE_CYCLES = 50
COUNT_CYCLES = 400
READ_PHASE = 0.875


def bit_density(time, dout, threshold, period=PERIOD, first=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Share of ones among the bits read at (k + READ_PHASE) periods, k = first .. first + count - 1."""
    reads = (np.arange(first, first + count) + READ_PHASE) * period
    if time[0] > reads[0] or time[-1] < reads[-1]:
        raise ValueError(f"run covers {time[0]:.3g}..{time[-1]:.3g} s, bits need {reads[0]:.3g}..{reads[-1]:.3g} s")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    bits = np.interp(reads, time, dout) > threshold
    return bits.mean()


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: no usable (time, DOUT) columns")
    return data[:, 0], data[:, 1]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, dout = read_run(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mod_dc.dat"))
    print(f"density = {bit_density(time, dout, vdd / 2):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"density: {error}")
