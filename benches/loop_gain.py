"""Loop gain, crossover and phase margin of a stability deck's AC probe runs (stb.dat in the run folder)."""
import os
import sys

import numpy as np


def read_probe(path):
    """Frequency and the complex vectors that the deck wrote with wrdata (frequency, real, imaginary each)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] % 3 or data.shape[1] < 6 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected two or three complex vectors over at least 3 frequencies")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError(f"{path}: frequency is not positive and increasing")
    vectors = [data[:, k + 1] + 1j * data[:, k + 2] for k in range(0, data.shape[1], 3)]
    return freq, vectors


def loop_from_probe(vectors):
    """T = -v_return/v_injected (voltage injection alone), or Tian's T when the probe current is also given.

    With a current run, ix = -i(probe) and ti = (1 - ix)/ix; T = (tv ti - 1)/(tv + ti + 2).
    """
    tv = -vectors[0] / vectors[1]
    if len(vectors) == 2:
        return tv
    ix = -vectors[2]
    ti = (1 - ix) / ix
    return (tv * ti - 1) / (tv + ti + 2)


def margins(freq, loop):
    """Crossover, phase margin, DC gain and sign of a loop gain T (positive real at DC for negative feedback)."""
    magnitude = np.abs(loop)
    sign = 1 if loop[0].real > 0 else -1
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or not below.size:
        raise ValueError("the loop gain never falls through 1")
    k = below[0]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    log_f = np.log(freq[k]) + share * np.log(freq[k + 1] / freq[k])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if sign < 0:
        phase -= 180
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return {
        "ugf_mhz": np.exp(log_f) / 1e6,
        "pm_deg": 180 + phase_at,
        "dc_gain_db": 20 * np.log10(magnitude[0]),
        "loop_sign": sign,
    }


def main():
    freq, vectors = read_probe(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stb.dat"))
    for name, value in margins(freq, loop_from_probe(vectors)).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"loop_gain: {error}")
