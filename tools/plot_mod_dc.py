"""Plot the bitstream and both integrator outputs from a mod_dc run (wrdata file)."""
import sys

import numpy as np


def read_wrdata(path, columns):
    """Read an ngspice wrdata file: pairs of (time, value) columns, one pair per saved vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise ValueError(f"{path}: expected {2 * columns} columns of numbers, got shape {data.shape}")
    return data[:, 0], data[:, 1::2]


def main(source, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, values = read_wrdata(source, 5)
    dout, v1p, v1n, v2p, v2n = values.T
    window = time > time[-1] - 1.5e-6
    t_us = time[window] * 1e6

    fig, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(t_us, dout[window], lw=0.8)
    axes[0].set_ylabel("DOUT (V)")
    axes[1].plot(t_us, (v1p - v1n)[window], lw=0.8)
    axes[1].set_ylabel("v1 (V)")
    axes[2].plot(t_us, (v2p - v2n)[window], lw=0.8)
    axes[2].set_ylabel("v2 (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title("mod_dc, +0.25 FS, tt, schematic cells with int1_core extracted")
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_mod_dc.py RUN.dat OUT.png")
    main(sys.argv[1], sys.argv[2])
