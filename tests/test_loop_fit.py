import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import loop_fit  # noqa: E402

PERIOD = loop_fit.PERIOD
VDD = 3.3
STEPS = 64


def synthetic_run(w1_ts, delay_ts, gmr_ratio=0.0, u=0.2, cycles=400, dac_sign=1, seed=3, isi2=0.0):
    """v1 of an ideal first integrator in a first-order loop, with a random v2 held per period."""
    rng = np.random.default_rng(seed)
    v2_levels = 0.1 * rng.standard_normal(cycles)
    bits = np.zeros(cycles, int)
    time, v1_wave, v2_wave, dout = [], [], [], []
    v1, y_old, y_before = 0.0, -1.0, -1.0
    for k in range(cycles):
        bits[k] = 1 if v1 > 0 else 0
        y_new = 2.0 * bits[k] - 1
        for phase in np.arange(STEPS) / STEPS:
            y = y_old if phase < delay_ts else y_new
            time.append((k + phase) * PERIOD)
            v1_wave.append(v1)
            v2_wave.append(v2_levels[k])
            # DOUT follows the bit of edge k from the falling edge on
            dout.append(VDD * (bits[k] if phase >= 0.5 else bits[k - 1] if k else 0))
            v1 += w1_ts / STEPS * (u - dac_sign * 0.8 * (y + isi2 * y_before) - gmr_ratio * v2_levels[k])
        y_before, y_old = y_old, y_new
    return np.array(time), np.array(dout), np.array(v1_wave), np.array(v2_wave)


def test_known_loop_is_recovered():
    fit = loop_fit.fit_first_integrator(*synthetic_run(0.2, 0.62, gmr_ratio=0.035), VDD / 2)
    assert fit["w1_ts"] == pytest.approx(0.2, rel=0.01)
    assert fit["delay_ts"] == pytest.approx(0.62, abs=0.02)
    assert fit["gmr_ratio"] == pytest.approx(0.035, abs=0.005)
    assert fit["u_v"] == pytest.approx(0.2, abs=0.005)


def test_memory_of_the_bit_before_last_is_seen():
    fit = loop_fit.fit_first_integrator(*synthetic_run(0.2, 0.62, gmr_ratio=0.035, isi2=-0.01), VDD / 2)
    assert fit["isi2"] == pytest.approx(-0.01, abs=0.001)
    assert fit["gmr_ratio"] == pytest.approx(0.035, abs=0.005)
    fit = loop_fit.fit_first_integrator(*synthetic_run(0.2, 0.62, isi2=0.02), VDD / 2)
    assert fit["isi2"] == pytest.approx(0.02, abs=0.001)


def test_twice_w1_and_a_shorter_delay_are_seen():
    fit = loop_fit.fit_first_integrator(*synthetic_run(0.4, 0.55), VDD / 2)
    assert fit["w1_ts"] == pytest.approx(0.4, rel=0.01)
    assert fit["delay_ts"] == pytest.approx(0.55, abs=0.02)


def test_swapped_dac_fails():
    with pytest.raises(ValueError):
        loop_fit.fit_first_integrator(*synthetic_run(0.2, 0.6, dac_sign=-1), VDD / 2)


def test_short_run_fails():
    time, dout, v1, v2 = synthetic_run(0.2, 0.6, cycles=120)
    with pytest.raises(ValueError):
        loop_fit.fit_first_integrator(time, dout, v1, v2, VDD / 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "mod_dc.dat"
    path.write_text("0 1 0 1\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        loop_fit.read_mod_dc(path)
