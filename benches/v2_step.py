"""Step of v2 at DAC2's edges that is not DAC2's own Rz step and C2 ramp (v2_step.dat).

The C2 voltage is a straight line between edges. We fit one line to each quiet stretch and extrapolate the
lines on either side of an edge to the edge, taken as the time at which an ideal step of DAC2's channel current
would carry the same charge. What is left is charge that reached C2 other than through the switch channels
(the gate lines' coupling). It is divided by the Rz step of the same edge, which is Rz I_T2.
"""
import os
import sys

import numpy as np

# the first two edges belong to the bench's start-up
START = 70e-9
# a fit starts SETTLE after an edge and stops GUARD before the next one
SETTLE, GUARD = 8e-9, 2.5e-9
MIN_FIT = 8e-9
# current crossings closer than this are one edge
BOUNCE = 3e-9


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected time with the C2 voltage, v2 and DAC2's channel current")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, data[:, 1], data[:, 3], data[:, 5]


def current_edges(time, current):
    """Zero crossings of the differential DAC current, bounces merged."""
    k = np.nonzero(np.sign(current[:-1]) != np.sign(current[1:]))[0]
    found = time[k] - current[k] * (time[k + 1] - time[k]) / (current[k + 1] - current[k])
    edges = []
    for edge in found:
        if not edges or edge - edges[-1] > BOUNCE:
            edges.append(edge)
    return np.array(edges)


def window(time, start, stop):
    return (time >= start) & (time <= stop)


def span(times):
    return times[-1] - times[0] if times.size > 1 else 0.0


def integral(time, values, start, stop):
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, values)
    return np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2)


def steps(time, vc2, v2, current):
    """For each edge: time, direction of the current, extra C2 step and the Rz step."""
    edges = current_edges(time, current)
    bounds = np.concatenate([edges, [time[-1] + GUARD]])
    result = []
    for k in range(1, edges.size):
        edge = edges[k]
        before = window(time, bounds[k - 1] + SETTLE, edge - GUARD)
        after = window(time, edge + SETTLE, bounds[k + 1] - GUARD)
        if edge < START or span(time[before]) < MIN_FIT or span(time[after]) < MIN_FIT:
            continue
        line_before = np.polyfit(time[before], vc2[before], 1)
        line_after = np.polyfit(time[after], vc2[after], 1)
        level_before = np.mean(current[before])
        level_after = np.mean(current[after])
        start, stop = edge - GUARD, edge + SETTLE
        share = (integral(time, current, start, stop) - level_after * (stop - start)) / (level_before - level_after)
        centre = start + share
        extra = np.polyval(line_after, centre) - np.polyval(line_before, centre)
        rz = np.mean((v2 - vc2)[after]) - np.mean((v2 - vc2)[before])
        result.append({"time": centre, "rising": level_after > level_before, "extra": extra, "rz": rz})
    if sum(s["rising"] for s in result) < 1 or sum(not s["rising"] for s in result) < 1:
        raise ValueError(f"{len(result)} edges measured: need both directions after {START * 1e9:g} ns")
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    result = steps(*read_run(os.path.join(folder, "v2_step.dat")))
    # positive: v2 pushed against the Rz step, towards the bit just decided (hysteresis)
    share = np.array([-s["extra"] / s["rz"] for s in result])
    rising = np.array([s["rising"] for s in result])
    print(f"v2_step_pct = {100 * np.max(np.abs(share)):.4g}")
    print(f"v2_step_rise_pct = {100 * np.mean(share[rising]):.4g}")
    print(f"v2_step_fall_pct = {100 * np.mean(share[~rising]):.4g}")
    print(f"v2_step_mv = {1e3 * max(abs(s['extra']) for s in result):.4g}")
    print(f"v2_rz_step_mv = {1e3 * np.mean([abs(s['rz']) for s in result]):.4g}")
    print(f"v2_step_edges = {len(result)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"v2_step: {error}")
