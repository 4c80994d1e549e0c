"""SNDR in 1 MHz of a bitstream with a coherent tone (Hann window), from a mod_tone run."""
import os
import sys

import numpy as np

from density import PERIOD, SETTLE_CYCLES, read_bits

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
from saffron.spectrum import BAND, BITS, DC_BINS, SIGNAL_SPREAD, TONE_BIN, sndr, spectrum  # noqa: E402,F401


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
