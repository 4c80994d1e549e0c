import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ref_settle  # noqa: E402

SCRIPT = Path(ref_settle.__file__)
TIME = np.linspace(0, 200e-6, 80001)
VDDA = np.clip(TIME / 10e-6, 0, 1) * 3.0


def tracking(tau, t0=10e-6):
    """I_ref at 40 uA and I_T1 reaching 4 I_ref with time constant tau after t0."""
    iref = np.full_like(TIME, 40e-6)
    it1 = 160e-6 * (1 - np.exp(-np.clip(TIME - t0, 0, None) / tau))
    return it1, iref


def bypass_opening(at):
    return np.where(TIME > at, VDDA, 0.0)


def run_script(tmp_path, columns):
    blocks = []
    for values in columns:
        blocks += [TIME, values]
    np.savetxt(tmp_path / "ref_start.dat", np.column_stack(blocks))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)


def test_settles_at_a_known_time():
    # 1 % after t0 + tau ln(100) = 10 us + 1 us x 4.605, judged from VDDA at 90 % (9 us)
    it1, iref = tracking(1e-6)
    settled_at, settled, final = ref_settle.ratio_settle(TIME, it1, iref, 9e-6)
    assert settled
    assert settled_at == pytest.approx(10e-6 + 4.605e-6 - 9e-6, abs=ref_settle.WINDOW)
    assert final == pytest.approx(1.0)


def test_twice_the_current_never_settles():
    it1, iref = tracking(1e-6)
    settled_at, settled, final = ref_settle.ratio_settle(TIME, 2 * it1, iref, 9e-6)
    assert not settled
    assert final == pytest.approx(2.0)
    assert settled_at == pytest.approx(TIME[-1] - 9e-6)


def test_release_on_the_rising_edge_only():
    assert ref_settle.release_time(TIME, bypass_opening(50e-6), VDDA) == pytest.approx(50e-6, abs=1e-8)
    # a swapped edge: the gate falls at 50 us, so the bypass closes and never opens again
    closing = np.where(TIME > 50e-6, 0.0, VDDA)
    assert ref_settle.release_time(TIME, closing, VDDA) is None


def test_script_prints_figures(tmp_path):
    it1, iref = tracking(1e-6)
    run = run_script(tmp_path, [VDDA, it1, iref, bypass_opening(60e-6)])
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert figures["released"] == "1"
    assert float(figures["settle_us"]) == pytest.approx(5.6, abs=0.3)
    assert float(figures["release_us"]) == pytest.approx(51, abs=0.1)


def test_late_release_prints_the_failing_figure(tmp_path):
    it1, iref = tracking(1e-6)
    run = run_script(tmp_path, [VDDA, it1, iref, bypass_opening(180e-6)])
    assert "released = 0" in run.stdout
    assert "settle_us = 1000" in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
