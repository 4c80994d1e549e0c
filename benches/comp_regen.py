"""Regeneration time and wrong bits of the comparator over v2's common mode (comp_regen_CM_VD.dat)."""
import glob
import os
import re
import sys

import numpy as np

from wrdata import read_wrdata

COLUMNS = ("vdda", "clk", "v2p", "v2n", "sap", "san", "q", "qb", "d")
SMALL = 10e-3
UNRESOLVED_NS = 1000


def crossings(time, values, level, rising):
    """Interpolated times at which values pass level upwards (rising) or downwards."""
    above = values >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_at_or_above(time, values, level, start, stop):
    """First time in [start, stop] from which values are at or above level, or None; start if already there."""
    inside = (time >= start) & (time <= stop)
    if np.interp(start, time, values) >= level:
        return start
    later = crossings(time[inside], values[inside], level, rising=True)
    return later[0] if later.size else None


def decisions(time, run):
    """One entry per CLK rise that is followed by a fall: input, CM, regeneration time and the bit that followed.

    The input and CM are read where CLK starts to rise (10 % of VDDA). The decision is valid once the StrongARM's
    outputs are VDDA/2 apart and the SR latch's outputs are VDDA/2 apart, both with the input's sign; it must be
    before CLK falls, or it counts as unresolved. The bit is D just before the next rise (or at the record's end).
    """
    half = run["vdda"] / 2
    clock = run["clk"] - half
    rises = crossings(time, clock, 0.0, rising=True)
    falls = crossings(time, clock, 0.0, rising=False)
    starts = crossings(time, run["clk"] - 0.1 * run["vdda"], 0.0, rising=True)
    result = []
    for rise in rises:
        later_falls = falls[falls > rise]
        earlier_starts = starts[starts <= rise]
        if not later_falls.size or not earlier_starts.size:
            continue
        fall = later_falls[0]
        start = earlier_starts[-1]
        vin = np.interp(start, time, run["v2p"] - run["v2n"])
        cm = np.interp(start, time, (run["v2p"] + run["v2n"]) / 2)
        sign = 1.0 if vin > 0 else -1.0
        level = np.interp(rise, time, half)
        split = first_at_or_above(time, sign * (run["sap"] - run["san"]), level, rise, fall)
        held = first_at_or_above(time, sign * (run["q"] - run["qb"]), level, rise, fall)
        valid = None if split is None or held is None else max(split, held)
        next_rises = rises[rises > fall]
        sample = next_rises[0] - 0.2e-9 if next_rises.size else time[-1]
        bit = np.interp(sample, time, run["d"]) > np.interp(sample, time, half)
        result.append({"vin": vin, "cm": cm,
                       "regen_ns": (valid - rise) * 1e9 if valid is not None else UNRESOLVED_NS,
                       "right": bit == (vin > 0) and valid is not None})
    return result


def read_run(path):
    return read_wrdata(path, COLUMNS)


def set_value(text):
    """A value as the deck writes it into a file name (1.8m, -0.13)."""
    return float(text[:-1]) * 1e-3 if text.endswith("m") else float(text)


def collect(folder):
    """Every decision of every run, with the CM tag and the input set in the run's file name."""
    paths = sorted(glob.glob(os.path.join(folder, "comp_regen_*_*.dat")))
    if not paths:
        raise ValueError("no comp_regen_*.dat records")
    found = []
    for path in paths:
        tag, vd = re.match(r"comp_regen_([^_]+)_(.+)\.dat$", os.path.basename(path)).groups()
        runs = decisions(*read_run(path))
        if not runs:
            raise ValueError(f"{path}: no complete decision")
        found += [dict(entry, tag=tag, kind=(abs(set_value(vd)) < SMALL, set_value(vd) > 0)) for entry in runs]
    return found


def main():
    found = collect(os.environ.get("SIGNOFF_DIR", "."))
    # the input set decides the group; at the ends of the CM range int2_core passes less of it to v2
    groups = {}
    for entry in found:
        groups.setdefault(entry["kind"], []).append(entry)

    # every CM tag must hold all four inputs
    for tag in sorted({entry["tag"] for entry in found}):
        kinds = {e["kind"] for e in found if e["tag"] == tag}
        if len(kinds) != 4:
            raise ValueError(f"the runs at CM {tag} lack a small or large input of one sign")

    print("  cm_v    vin_mv  regen_ns  bit")
    for entry in sorted(found, key=lambda e: (e["cm"], e["vin"])):
        print(f"  {entry['cm']:.3f}  {entry['vin'] * 1e3:8.2f}  {entry['regen_ns']:8.3f}  "
              f"{'right' if entry['right'] else 'WRONG'}")

    names = {(True, True): "small_pos", (True, False): "small_neg", (False, True): "large_pos",
             (False, False): "large_neg"}
    for key, name in names.items():
        print(f"regen_{name}_ns = {max(e['regen_ns'] for e in groups[key]):.4g}")
    print(f"regen_ns = {max(e['regen_ns'] for e in found):.4g}")
    print(f"wrong_bits = {sum(not e['right'] for e in found)}")
    print(f"cm_lowest_v = {min(e['cm'] for e in found):.4g}")
    print(f"cm_highest_v = {max(e['cm'] for e in found):.4g}")
    print(f"vin_small_mv = {min(abs(e['vin']) for e in found) * 1e3:.4g}")
    print(f"vin_large_mv = {min(abs(e['vin']) for e in found if not e['kind'][0]) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, AttributeError, KeyError) as error:
        sys.exit(f"comp_regen: {error}")
