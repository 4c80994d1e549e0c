"""Charge that DAC1 and DAC2 exchange between their outputs per transition (dac_charge_a.dat, dac_charge_b.dat).

Run a holds OUTP above OUTN, run b the other way round, with the same bit sequence. The part of the pin
currents that is odd in the output difference, x = ((iP_a - iP_b) - (iN_a - iN_b))/4, is the current that
flows from the higher output to the lower one; a tail current that only moves between the sides cancels.
"""
import os
import sys

import numpy as np

PERIOD = 15.625e-9
START = 2e-9 + 4 * PERIOD
CYCLES = 8
# around each switching instant: from 1 ns before the gate lines cross to 3 ns after
BEFORE, AFTER = 1e-9, 3e-9


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 10 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected time with four pin currents and the DAC1 gate difference")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, [data[:, k] for k in (1, 3, 5, 7, 9)]


def crossings(time, gate, start, stop):
    """Times at which the gate difference changes sign inside [start, stop]."""
    k = np.nonzero((np.sign(gate[:-1]) != np.sign(gate[1:])) & (time[:-1] >= start) & (time[1:] <= stop))[0]
    return time[k] - gate[k] * (time[k + 1] - time[k]) / (gate[k + 1] - gate[k])


def integral(time, values, start, stop):
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, values)
    return np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2)


def exchange(run_a, run_b, start=START, cycles=CYCLES, period=PERIOD):
    """Per DAC: exchanged charge per transition (total and the part at the transitions), tail current, duty."""
    time = np.union1d(run_a[0], run_b[0])
    time = time[(time >= start) & (time <= start + cycles * period)]
    a = [np.interp(time, run_a[0], values) for values in run_a[1]]
    b = [np.interp(time, run_b[0], values) for values in run_b[1]]
    stop = start + cycles * period
    edges = crossings(time, a[4], start + BEFORE, stop - AFTER)
    if edges.size < cycles - 2:
        raise ValueError(f"only {edges.size} switching instants in {cycles} cycles: D is not toggling")
    result = []
    for plus, minus in ((0, 1), (2, 3)):
        x = ((a[plus] - b[plus]) - (a[minus] - b[minus])) / 4
        total = integral(time, x, start, stop)
        near = sum(integral(time, x, edge - BEFORE, edge + AFTER) for edge in edges)
        quiet = (total - near) / (cycles * period - edges.size * (BEFORE + AFTER))
        tail = integral(time, a[plus] + a[minus], start, stop) / (cycles * period)
        duty = integral(time, a[plus], start, stop) / (tail * cycles * period)
        result.append({
            "total": total / edges.size,
            "transition": (near - quiet * edges.size * (BEFORE + AFTER)) / edges.size,
            "tail": tail,
            "duty": duty,
        })
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    run_a = read_run(os.path.join(folder, "dac_charge_a.dat"))
    run_b = read_run(os.path.join(folder, "dac_charge_b.dat"))
    dac1, dac2 = exchange(run_a, run_b)
    for name, dac in (("", dac1), ("dac2_", dac2)):
        bit = dac["tail"] * PERIOD / 2
        stuck = abs(dac["duty"] - 0.5) > 0.1
        print(f"{name}charge_pct = {100 if stuck else 100 * abs(dac['total']) / bit:.4g}")
        print(f"{name}edge_charge_pct = {100 * dac['transition'] / bit:.4g}")
        print(f"{name}tail_ua = {1e6 * dac['tail']:.5g}")
        print(f"{name}duty = {dac['duty']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"dac_charge: {error}")
