"""Start-up settling of the DAC reference current and both integrator common modes, judged after the release of
the DAC gate filter's bypass where the record holds it (startup.dat)."""
import os
import sys

import numpy as np

from wrdata import read_wrdata

PERIOD = 15.625e-9
WINDOW = 8 * PERIOD
HELD_WINDOWS = 4
IT1_TOLERANCE = 0.01
CM_TOLERANCE = 0.010
DRIFT_SPAN = 10e-6
COLUMNS = ("vdda", "it1", "iref", "cm1", "cm2", "vrep", "bypb", "v2cm")


def window_means(time, values, start, width):
    """Means of values over consecutive windows [start + k width, start + (k+1) width] inside the record."""
    count = int(np.floor((time[-1] - start) / width + 1e-9))
    if count < 1:
        raise ValueError("the record is shorter than one window")
    edges = start + width * np.arange(count + 1)
    grid = np.union1d(time[(time >= edges[0]) & (time <= edges[-1])], edges)
    level = np.interp(grid, time, values)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)))
    at_edges = np.interp(edges, grid, area)
    return edges[1:], np.diff(at_edges) / width


def settle_time(time, it1, cm1, cm2, start, width=WINDOW, held=HELD_WINDOWS):
    """Time after start at which I_T1 is within 1 % and both CMs within 10 mV of their final windows.

    The final values are the means of the last window. The figure is the end of the last window out of
    tolerance. A run has not settled when one of its last `held` windows is out of tolerance, or when the
    trend over the last quarter of its windows would move a signal by more than its tolerance within
    DRIFT_SPAN; the figure is then the whole record after start, which is the least it could be.
    """
    ends, it1_w = window_means(time, it1, start, width)
    _, cm1_w = window_means(time, cm1, start, width)
    _, cm2_w = window_means(time, cm2, start, width)
    if ends.size <= held:
        raise ValueError("the record holds too few windows to judge settling")
    out = ((np.abs(it1_w / it1_w[-1] - 1) > IT1_TOLERANCE)
           | (np.abs(cm1_w - cm1_w[-1]) > CM_TOLERANCE)
           | (np.abs(cm2_w - cm2_w[-1]) > CM_TOLERANCE))
    tail = slice(-max(held, ends.size // 4), None)
    drifts = [abs(np.polyfit(ends[tail], series[tail], 1)[0]) * DRIFT_SPAN / scale
              for series, scale in ((it1_w, abs(it1_w[-1]) * IT1_TOLERANCE + 1e-18),
                                    (cm1_w, CM_TOLERANCE), (cm2_w, CM_TOLERANCE))]
    if np.any(out[-held:]) or max(drifts) > 1:
        return time[-1] - start, False
    last_out = np.nonzero(out)[0]
    return (ends[last_out[-1]] - start if last_out.size else 0.0), True


def intended_state(it1, iref, cm1, cm2, vrep):
    """The finals are the chain's intended state: VREF across Rrep, I_T1 = 4 I_ref, CMs near their references."""
    return (abs(vrep) <= 0.008 and iref >= 1e-6 and abs(it1 / (4 * iref) - 1) <= 0.02
            and abs(cm1) <= 0.1 and abs(cm2) <= 0.1)


def supply_good_time(time, vdda, share=0.9):
    """Last time VDDA rises through 90 % of its final value (the end of a ramp, or of a dip)."""
    level = share * vdda[-1]
    rising = np.nonzero((vdda[:-1] < level) & (vdda[1:] >= level))[0]
    if not rising.size:
        raise ValueError("VDDA never rises through 90 % of its final value")
    k = rising[-1]
    return time[k] + (level - vdda[k]) * (time[k + 1] - time[k]) / (vdda[k + 1] - vdda[k])


def release_time(time, bypb, vdda):
    """Last time the bypass gate rises through half of VDDA (the filter is released), or None if it ends low."""
    high = bypb > vdda / 2
    if not high[-1]:
        return None
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    return time[rising[-1] + 1] if rising.size else time[0]


def release_step(time, it1, release, span=HELD_WINDOWS * WINDOW):
    """I_T1's relative step at the release: the mean over `span` after the window that holds the release edge,
    against the mean over `span` before the edge. None when the record ends before the second span does."""
    after = release + WINDOW
    if time[-1] < after + span or release - span < time[0]:
        return None
    before_mean = window_means(time, it1, release - span, span)[1][0]
    after_mean = window_means(time, it1, after, span)[1][0]
    return after_mean / before_mean - 1


def lowest_after(time, values, start):
    """Lowest value from start to the end of the record."""
    if start >= time[-1]:
        raise ValueError("nothing of the record is left after the start")
    return np.min(np.interp(np.union1d(time[time >= start], [start]), time, values))


def read_run(path):
    return read_wrdata(path, COLUMNS)


def main():
    time, run = read_run(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat"))
    vdda = run.pop("vdda")
    start = supply_good_time(time, vdda)
    v2cm_min = lowest_after(time, run.pop("v2cm"), supply_good_time(time, vdda, share=0.99))
    release = release_time(time, run.pop("bypb"), vdda)
    step = None if release is None else release_step(time, run["it1"], release)
    settle, settled = settle_time(time, run["it1"], run["cm1"], run["cm2"], start)
    finals = {name: window_means(time, values, time[-1] - WINDOW, WINDOW)[1][-1] for name, values in run.items()}
    reached = intended_state(**finals)

    # A release inside the record must be followed by the held windows, so that the settled state is the
    # filtered one. A bypass still on at the end is judged as it stands, and its step cannot be measured.
    released = step is not None
    cut_short = release is not None and not released
    print(f"settled = {int(settled)}")
    print(f"reached = {int(reached)}")
    print(f"released = {int(released)}")
    print(f"settle_us = {settle * 1e6 if reached and not cut_short else 1000:.4g}")
    print(f"release_us = {(release - start) * 1e6 if released else 1000:.4g}")
    print(f"release_step_pct = {abs(step) * 100 if released else 100:.4g}")
    print(f"it1_final_ua = {finals['it1'] * 1e6:.5g}")
    print(f"cm1_final_mv = {finals['cm1'] * 1e3:.4g}")
    print(f"cm2_final_mv = {finals['cm2'] * 1e3:.4g}")

    # v2's lowest common mode once VDDA is within 1 % of its final value, where the comparator starts deciding
    # at its full supply; the regeneration bench sweeps from below it
    print(f"v2cm_min = {v2cm_min:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"settle: {error}")
