"""Cycles from the removal of an overload until the loop is back in normal operation (mod_overload.dat)."""
import os
import sys

import numpy as np

from wrdata import read_wrdata

PERIOD = 15.625e-9
READ_PHASE = 0.875
FIRST_QUIET = 16
MARGIN = 1.2
HELD_CYCLES = 64
NOT_RECOVERED = 1000
COLUMNS = ("vdda", "inp", "inn", "dout", "v1p", "v1n", "v2p", "v2n")


def longest_run(bits):
    """Length of the longest run of equal bits."""
    if not bits.size:
        return 0
    edges = np.nonzero(bits[1:] != bits[:-1])[0]
    bounds = np.concatenate(([-1], edges, [bits.size - 1]))
    return int(np.max(np.diff(bounds)))


def per_cycle(time, run, period=PERIOD):
    """The integrator outputs at each CLK rise k (k periods, the clock's first rise is at one period) and the bit
    that decision gave, read on DOUT at k + READ_PHASE periods."""
    count = int(np.floor(time[-1] / period - READ_PHASE + 1e-9))
    cycles = np.arange(1, count + 1)
    rises = cycles * period
    v1 = np.interp(rises, time, run["v1p"] - run["v1n"])
    v2 = np.interp(rises, time, run["v2p"] - run["v2n"])
    bits = np.interp((cycles + READ_PHASE) * period, time, run["dout"]) > np.interp(rises, time, run["vdda"]) / 2
    return cycles, v1, v2, bits


def overload_window(time, vin, period=PERIOD):
    """The cycles in which the overload starts and is removed: the input differential passes half its peak."""
    level = np.max(np.abs(vin)) / 2
    sign = 1.0 if np.max(vin) >= -np.min(vin) else -1.0
    high = sign * vin >= level
    if not high.any() or high[0] or high[-1]:
        raise ValueError("the input holds no overload that starts and ends inside the record")
    start = time[np.nonzero(high)[0][0]]
    removal = time[np.nonzero(high)[0][-1] + 1]
    return int(np.ceil(start / period)), int(np.ceil(removal / period))


def recovery(cycles, v1, v2, bits, start, removal, margin=MARGIN, held=HELD_CYCLES):
    """Cycles from the removal to normal operation, and the bounds that define it.

    Normal operation is what the loop showed at zero input before the overload (cycles FIRST_QUIET to start):
    v1 and v2 differential within `margin` times their largest magnitudes there, and no run of equal bits longer
    than the longest run there. The loop is back at the first cycle after the removal from which this holds to the
    end of the record, which must then hold at least `held` more cycles; otherwise NOT_RECOVERED.
    """
    quiet = (cycles >= FIRST_QUIET) & (cycles < start)
    if np.count_nonzero(quiet) < 16:
        raise ValueError("fewer than 16 zero-input cycles before the overload")
    bound1 = margin * np.max(np.abs(v1[quiet]))
    bound2 = margin * np.max(np.abs(v2[quiet]))
    run_limit = max(longest_run(bits[quiet]), 2)
    after = cycles >= removal
    inside = (np.abs(v1) <= bound1) & (np.abs(v2) <= bound2)

    # latest cycle after the removal that breaks a bound or ends a run too long
    bad = after & ~inside
    run_end = np.zeros_like(bad)
    length = 0
    for k in range(bits.size):
        length = length + 1 if k and bits[k] == bits[k - 1] else 1
        run_end[k] = length > run_limit
    bad |= after & run_end
    last_bad = cycles[bad][-1] if bad.any() else removal - 1
    back = last_bad + 1
    if cycles[-1] - back + 1 < held:
        return NOT_RECOVERED, (bound1, bound2, run_limit)
    return back - removal, (bound1, bound2, run_limit)


def read_run(path):
    return read_wrdata(path, COLUMNS)


def main():
    time, run = read_run(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mod_overload.dat"))
    start, removal = overload_window(time, run["inp"] - run["inn"])
    cycles, v1, v2, bits = per_cycle(time, run)
    cycles_back, (bound1, bound2, run_limit) = recovery(cycles, v1, v2, bits, start, removal)

    v2cm = (run["v2p"] + run["v2n"]) / 2
    held = (time >= start * PERIOD) & (time <= removal * PERIOD)
    later = time >= removal * PERIOD
    print(f"recovery_cycles = {cycles_back}")
    print(f"v1_bound_v = {bound1:.4g}")
    print(f"v2_bound_v = {bound2:.4g}")
    print(f"run_limit = {run_limit}")
    print(f"overload_density = {bits[(cycles >= start) & (cycles < removal)].mean():.4g}")
    print(f"v2cm_min_overload = {np.min(v2cm[held]):.4g}")
    print(f"v2cm_min_after = {np.min(v2cm[later]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"recovery: {error}")
