import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ref_settle  # noqa: E402

SCRIPT = Path(ref_settle.__file__)
TIME = np.linspace(0, 60e-6, 24001)
VDDA = np.clip(TIME / 10e-6, 0, 1) * 3.0


def tracking(tau, t0=10e-6):
    """I_ref at 40 uA and I_T1 reaching 4 I_ref with time constant tau after t0."""
    iref = np.full_like(TIME, 40e-6)
    it1 = 160e-6 * (1 - np.exp(-np.clip(TIME - t0, 0, None) / tau))
    return it1, iref


def rising_at(at):
    return np.where(TIME > at, VDDA, 0.0)


def with_step(it1, at, percent):
    """I_T1 scaled by 1 + percent/100 from time at on, as a release kick held by the filter."""
    return np.where(TIME > at, it1 * (1 + percent / 100), it1)


def run_script(tmp_path, columns):
    blocks = []
    for values in columns:
        blocks += [TIME, values]
    np.savetxt(tmp_path / "ref_start.dat", np.column_stack(blocks))
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    return run, figures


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
    assert ref_settle.release_time(TIME, rising_at(30e-6), VDDA) == pytest.approx(30e-6, abs=1e-8)
    # a swapped edge: the gate falls at 30 us, so the bypass closes and never opens again
    closing = np.where(TIME > 30e-6, 0.0, VDDA)
    assert ref_settle.release_time(TIME, closing, VDDA) is None


def test_release_before_the_record_is_held():
    # a dip run starts from the operating point with the bypass already open
    supply = np.full_like(TIME, 3.0)
    assert ref_settle.release_time(TIME, supply.copy(), supply) == TIME[0]


def test_step_across_the_release():
    it1, iref = tracking(0.5e-6)
    assert ref_settle.release_step(TIME, with_step(it1, 30e-6, 0.12), iref, 30e-6) == pytest.approx(0.12, abs=1e-3)
    # a kick the other way keeps its sign
    assert ref_settle.release_step(TIME, with_step(it1, 30e-6, -0.3), iref, 30e-6) == pytest.approx(-0.3, abs=1e-3)


def test_step_needs_both_sides_of_the_release():
    it1, iref = tracking(0.5e-6)
    with pytest.raises(ValueError):
        ref_settle.release_step(TIME, it1, iref, TIME[-1] - 0.5e-6)


def test_script_prints_figures(tmp_path):
    it1, iref = tracking(1e-6)
    run, figures = run_script(tmp_path, [VDDA, with_step(it1, 36.4e-6, 0.08), iref, rising_at(36.4e-6),
                                         rising_at(30e-6)])
    assert run.returncode == 0
    assert figures["released"] == "1"
    assert float(figures["settle_us"]) == pytest.approx(5.6, abs=0.3)
    assert float(figures["release_us"]) == pytest.approx(27.4, abs=0.1)
    assert float(figures["release_delay_us"]) == pytest.approx(6.4, abs=0.01)
    assert float(figures["release_step_pct"]) == pytest.approx(0.08, abs=1e-3)


def test_late_settle_prints_its_time(tmp_path):
    # tau 3 us: within 1 % at 10 + 13.8 us, 14.8 us after VDDA at 90 %
    it1, iref = tracking(3e-6)
    run, figures = run_script(tmp_path, [VDDA, it1, iref, rising_at(40e-6), rising_at(33e-6)])
    assert run.returncode == 0
    assert float(figures["settle_us"]) == pytest.approx(14.8, abs=0.3)


def test_twice_the_current_prints_the_failing_figure(tmp_path):
    it1, iref = tracking(1e-6)
    run, figures = run_script(tmp_path, [VDDA, 2 * it1, iref, rising_at(36e-6), rising_at(30e-6)])
    assert figures["settled"] == "0"
    assert figures["settle_us"] == "1000"


def test_release_after_the_record_fails(tmp_path):
    it1, iref = tracking(1e-6)
    run, figures = run_script(tmp_path, [VDDA, it1, iref, np.zeros_like(TIME), rising_at(30e-6)])
    assert run.returncode == 0
    assert figures["released"] == "0"
    assert figures["settle_us"] == "1000"
    assert "release_step_pct" not in figures


def test_release_without_the_held_margin_fails(tmp_path):
    it1, iref = tracking(1e-6)
    late = TIME[-1] - ref_settle.HELD_AFTER_RELEASE / 2
    run, figures = run_script(tmp_path, [VDDA, it1, iref, rising_at(late), rising_at(late - 6.4e-6)])
    assert figures["released"] == "0"
    assert figures["settle_us"] == "1000"


def test_missing_column_fails(tmp_path):
    it1, iref = tracking(1e-6)
    run, figures = run_script(tmp_path, [VDDA, it1, iref, rising_at(36e-6)])
    assert run.returncode != 0
    assert "settle_us" not in figures


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
