"""SNDR of the ideal loop on the transistor tone run's conditions, and on 2^16 bits."""
import argparse
import dataclasses
import sys

import numpy as np

from .loop import PERIOD, LoopParameters, Tone, simulate
from .spectrum import BITS, TONE_BIN, last_bin, sndr, spectrum

AMPLITUDE = 0.401
SETTLE_CYCLES = 100

# 2^16 bits, tone on the prime bin nearest 300 kHz
LONG_BITS = 65536
LONG_TONE_BIN = 307


def tone_run(parameters, bits, tone_bin, seed=0):
    """Counted bits and their SNDR, signal level and transition density."""
    tone = Tone(AMPLITUDE, tone_bin / (bits * PERIOD))
    run = simulate(parameters, tone, bits, SETTLE_CYCLES, seed)
    value, level, _ = sndr(run.bits, tone_bin)
    return run, value, level, np.mean(run.bits[1:] != run.bits[:-1])


def write_spectrum(path, bits):
    power = spectrum(bits)
    last = last_bin(len(bits))
    with open(path, "w") as file:
        file.write("# bin frequency_hz power_dbfs\n")
        for index in range(last + 1):
            level = 10 * np.log10(max(power[index], 1e-30) / 0.5)
            file.write(f"{index} {index / (len(bits) * PERIOD):.1f} {level:.2f}\n")


def options():
    parser = argparse.ArgumentParser(prog="python3 -m saffron.tone", description=__doc__)
    for field in dataclasses.fields(LoopParameters):
        parser.add_argument("--" + field.name.replace("_", "-"), type=type(field.default), default=field.default)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--spectrum", metavar="PATH", help="write the 4096-bit run's in-band spectrum here")
    return parser.parse_args()


def main():
    arguments = options()
    parameters = LoopParameters(**{field.name: getattr(arguments, field.name)
                                   for field in dataclasses.fields(LoopParameters)})

    run, value, level, transitions = tone_run(parameters, BITS, TONE_BIN, arguments.seed)
    print(f"sndr_db = {value:.2f}")
    print(f"signal_dbfs = {level:.2f}")
    print(f"transitions = {transitions:.4f}")
    print(f"v1_peak_v = {run.v1_peak:.3f}")
    print(f"v2_peak_v = {run.v2_peak:.3f}")
    if arguments.spectrum:
        write_spectrum(arguments.spectrum, run.bits)

    run, value, level, transitions = tone_run(parameters, LONG_BITS, LONG_TONE_BIN, arguments.seed)
    print(f"sndr_db_{LONG_BITS} = {value:.2f}")
    print(f"signal_dbfs_{LONG_BITS} = {level:.2f}")
    print(f"transitions_{LONG_BITS} = {transitions:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"tone: {error}")
