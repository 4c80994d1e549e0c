"""Reference start-up: I_T1 against 4 I_ref after VDDA reaches 90 %, and the release of the filter bypass."""
import os
import sys

import numpy as np

from settle import supply_good_time, window_means
from wrdata import read_wrdata

WINDOW = 0.25e-6
TOLERANCE = 0.01
HELD_AFTER_RELEASE = 10e-6
STEP_GAP = 0.25e-6
STEP_SPAN = 1e-6
COLUMNS = ("vdda", "it1", "iref", "bypb", "good")


def read_run(path):
    return read_wrdata(path, COLUMNS)


def last_rise(time, signal, vdda, before=None):
    """Last time signal rises through half of VDDA (before the given time, if one is given), or None."""
    high = signal > vdda / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0] + 1
    if before is not None:
        rising = rising[time[rising] <= before]
    return time[rising[-1]] if rising.size else None


def release_time(time, bypb, vdda):
    """Last time the bypass gate rises through half of VDDA (the bypass opens).

    None when the gate ends low (the release falls after the record); the first sample when it is high
    throughout (released before the record and held).
    """
    if not bypb[-1] > vdda[-1] / 2:
        return None
    rise = last_rise(time, bypb, vdda)
    return time[0] if rise is None else rise


def ratio_settle(time, it1, iref, start, width=WINDOW):
    """Time after start from which every window's I_T1 / (4 I_ref) stays within 1 % of 1, and whether the
    last window is within it. A run whose last window is out returns its whole length after start."""
    ends, it1_w = window_means(time, it1, start, width)
    _, iref_w = window_means(time, iref, start, width)
    ratio = it1_w / (4 * np.where(np.abs(iref_w) > 0, iref_w, np.nan))
    out = ~(np.abs(ratio - 1) <= TOLERANCE)
    if out[-1]:
        return time[-1] - start, False, ratio[-1]
    last_out = np.nonzero(out)[0]
    return (ends[last_out[-1]] - start if last_out.size else 0.0), True, ratio[-1]


def release_step(time, it1, iref, release):
    """Change of I_T1 / (4 I_ref) across the release, in percent of its value before: the means over
    STEP_SPAN ending STEP_GAP before the release and starting STEP_GAP after it."""
    if release - STEP_GAP - STEP_SPAN < time[0] or release + STEP_GAP + STEP_SPAN > time[-1]:
        raise ValueError("the record holds too little on one side of the release to measure its step")
    spans = []
    for begin in (release - STEP_GAP - STEP_SPAN, release + STEP_GAP):
        _, it1_w = window_means(time, it1, begin, STEP_SPAN)
        _, iref_w = window_means(time, iref, begin, STEP_SPAN)
        spans.append(it1_w[0] / (4 * iref_w[0]))
    return 100 * (spans[1] / spans[0] - 1)


def main():
    time, run = read_run(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ref_start.dat"))
    start = supply_good_time(time, run["vdda"])
    settle, settled, final = ratio_settle(time, run["it1"], run["iref"], start)
    release = release_time(time, run["bypb"], run["vdda"])
    # the filtered state is judged only when the record runs on well past the release
    released = release is not None and time[-1] - release >= HELD_AFTER_RELEASE
    print(f"settled = {int(settled)}")
    print(f"released = {int(released)}")
    print(f"settle_us = {settle * 1e6 if settled and released else 1000:.4g}")
    print(f"release_us = {(release - start) * 1e6 if release is not None else 1000:.4g}")
    print(f"ratio_final = {final:.5g}")
    # a release inside the record: its delay after GOOD and the step it leaves on I_T1
    if release is not None and release > time[0]:
        good = last_rise(time, run["good"], run["vdda"], before=release)
        if good is not None:
            print(f"release_delay_us = {(release - good) * 1e6:.4g}")
        print(f"release_step_pct = {release_step(time, run['it1'], run['iref'], release):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"ref_settle: {error}")
