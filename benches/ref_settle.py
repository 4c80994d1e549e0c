"""Reference start-up: I_T1 against 4 I_ref after VDDA reaches 90 %, and the release of the filter bypass."""
import os
import sys

import numpy as np

from settle import supply_good_time, window_means

WINDOW = 0.25e-6
TOLERANCE = 0.01
HELD_AFTER_RELEASE = 50e-6
COLUMNS = ("vdda", "it1", "iref", "bypb")


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected time and {', '.join(COLUMNS)} from wrdata")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def release_time(time, bypb, vdda):
    """Last time the bypass gate rises through half of VDDA (the bypass opens), or None if it ends low."""
    high = bypb > vdda / 2
    if not high[-1]:
        return None
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    return time[rising[-1] + 1] if rising.size else time[0]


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
    print(f"release_us = {(release - start) * 1e6 if release is not None else 0:.4g}")
    print(f"ratio_final = {final:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"ref_settle: {error}")
