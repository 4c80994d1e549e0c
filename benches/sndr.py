"""SNDR in 1 MHz of a bitstream with a coherent tone (Hann window), from a mod_tone run."""
import os
import sys

import numpy as np

from density import PERIOD, SETTLE_CYCLES, read_bits

BITS = 4096
BAND = 1e6
TONE_BIN = 19
# a Hann window spreads a coherent tone over its bin and one on each side
SIGNAL_SPREAD = 1
DC_BINS = 2


def spectrum(bits):
    """One-sided power spectrum of the +-1 bitstream under a Hann window, scaled so that bins add to power."""
    y = 2.0 * np.asarray(bits, float) - 1.0
    window = np.hanning(y.size + 1)[:-1]
    return 2 * np.abs(np.fft.rfft(y * window)) ** 2 / (y.size * np.sum(window ** 2))


def sndr(bits, tone_bin=TONE_BIN, band=BAND, period=PERIOD):
    """SNDR, signal level (dBFS) and in-band noise and distortion of a bitstream with a coherent tone."""
    power = spectrum(bits)
    last = int(np.floor(band * period * len(bits)))
    signal = slice(tone_bin - SIGNAL_SPREAD, tone_bin + SIGNAL_SPREAD + 1)
    if not DC_BINS < tone_bin - SIGNAL_SPREAD or tone_bin + SIGNAL_SPREAD > last:
        raise ValueError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS + 1} to {last})")
    p_signal = power[signal].sum()
    in_band = power[DC_BINS + 1:last + 1].sum() - p_signal
    return 10 * np.log10(p_signal / in_band), 10 * np.log10(p_signal / 0.5), in_band


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = np.loadtxt(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mod_tone.dat"), ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError("mod_tone.dat: expected time and DOUT from wrdata")
    bits = read_bits(data[:, 0], data[:, 1], vdd / 2, first=SETTLE_CYCLES, count=BITS)
    value, level, _ = sndr(bits)
    print(f"sndr_db = {value:.2f}")
    print(f"signal_dbfs = {level:.2f}")
    print(f"transitions = {np.mean(bits[1:] != bits[:-1]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"sndr: {error}")
