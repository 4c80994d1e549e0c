import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

SCRIPT = Path(settle.__file__)
TIME = np.linspace(0, 20e-6, 40001)


def exponential(final, start, tau, t0=1e-6):
    return final + (start - final) * np.exp(-np.clip(TIME - t0, 0, None) / tau)


def test_window_means_of_a_ramp():
    ends, means = settle.window_means(TIME, TIME, 1e-6, 1e-6)
    assert ends[0] == pytest.approx(2e-6)
    assert means[:3] == pytest.approx([1.5e-6, 2.5e-6, 3.5e-6])


def test_settles_at_a_known_time():
    # I_T1 reaches 1 % after t0 + tau ln(100) = 1 us + 1.5 us x 4.605 = 7.91 us
    it1 = exponential(160e-6, 0, 1.5e-6)
    flat = np.zeros_like(TIME)
    settled_at, settled = settle.settle_time(TIME, it1, flat, flat, 0.9e-6)
    assert settled
    assert settled_at + 0.9e-6 == pytest.approx(7.91e-6, abs=settle.WINDOW)


def test_common_mode_settling_counts_in_volts():
    it1 = np.full_like(TIME, 160e-6)
    cm2 = exponential(0.0, 0.5, 1e-6)
    settled_at, _ = settle.settle_time(TIME, it1, np.zeros_like(TIME), cm2, 0.9e-6)
    # 10 mV of 0.5 V: t0 + tau ln(50) = 4.91 us
    assert settled_at + 0.9e-6 == pytest.approx(4.91e-6, abs=settle.WINDOW)


def test_twice_the_time_constant_doubles_the_settling():
    flat = np.zeros_like(TIME)
    once, _ = settle.settle_time(TIME, exponential(1.0, 0, 1e-6, 0), flat, flat, 0.0)
    twice, _ = settle.settle_time(TIME, exponential(1.0, 0, 2e-6, 0), flat, flat, 0.0)
    assert twice == pytest.approx(2 * once, rel=0.05)


def test_a_run_still_moving_at_its_end_fails_with_its_length():
    it1 = 160e-6 * (1 + 0.05 * TIME / TIME[-1])
    flat = np.zeros_like(TIME)
    settled_at, settled = settle.settle_time(TIME, it1, flat, flat, 0.9e-6)
    assert not settled
    assert settled_at == pytest.approx(TIME[-1] - 0.9e-6)


def test_a_late_step_is_seen():
    it1 = np.where(TIME > 15e-6, 150e-6, 160e-6)
    flat = np.zeros_like(TIME)
    settled_at, settled = settle.settle_time(TIME, it1, flat, flat, 0.9e-6)
    assert settled
    assert settled_at + 0.9e-6 >= 15e-6


def test_intended_state():
    assert settle.intended_state(160e-6, 40e-6, 0.02, -0.03, 0.001)
    assert not settle.intended_state(80e-6, 40e-6, 0.0, 0.0, 0.0)
    assert not settle.intended_state(160e-6, 40e-6, 0.0, 0.3, 0.0)
    assert not settle.intended_state(0.0, 0.0, 0.0, 0.0, 0.0)


def test_supply_good_time_on_a_ramp_and_a_dip():
    ramp = np.clip(TIME / 1e-6, 0, 1) * 3.3
    assert settle.supply_good_time(TIME, ramp) == pytest.approx(0.9e-6, rel=1e-3)
    dip = np.where((TIME > 10e-6) & (TIME < 12e-6), 2.6, 3.3)
    dip[TIME < 1e-6] = 3.3 * TIME[TIME < 1e-6] / 1e-6
    assert settle.supply_good_time(TIME, dip) == pytest.approx(12e-6, abs=1e-9)


def write_run(path, columns):
    if len(columns) == len(settle.COLUMNS) - 1:
        columns = list(columns) + [np.full_like(TIME, 1.2)]
    blocks = []
    for values in columns:
        blocks += [TIME, values]
    np.savetxt(path, np.column_stack(blocks))


def bypass_gate(vdda, release):
    """The bypass gate as vtoi drives it: low (bypass on) until the release, then at VDDA."""
    return np.where(TIME >= release, vdda, 0.0)


def run_script(tmp_path, columns):
    write_run(tmp_path / "startup.dat", columns)
    out = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, check=True).stdout
    return dict(line.split(" = ") for line in out.splitlines())


def test_script_prints_figures(tmp_path):
    vdda = np.clip(TIME / 1e-6, 0, 1) * 3.3
    it1 = exponential(160e-6, 0, 1e-6)
    iref = it1 / 4
    zero = np.zeros_like(TIME)
    figures = run_script(tmp_path, [vdda, it1, iref, zero, zero, zero, bypass_gate(vdda, 15e-6)])
    assert figures["reached"] == "1"
    assert figures["released"] == "1"
    assert float(figures["settle_us"]) == pytest.approx(1.0 + 4.605 - 0.9, abs=0.2)
    assert float(figures["release_us"]) == pytest.approx(15.0 - 0.9, abs=0.01)
    assert float(figures["release_step_pct"]) == pytest.approx(0.0, abs=1e-3)


def test_dead_chain_prints_the_failing_figure(tmp_path):
    vdda = np.clip(TIME / 1e-6, 0, 1) * 3.3
    zero = np.zeros_like(TIME)
    figures = run_script(tmp_path, [vdda, zero, zero, zero, zero, zero, bypass_gate(vdda, 9e-6)])
    assert figures["settle_us"] == "1000"


def test_a_bypass_still_on_is_judged_without_a_step(tmp_path):
    vdda = np.clip(TIME / 1e-6, 0, 1) * 3.3
    it1 = exponential(160e-6, 0, 1e-6)
    zero = np.zeros_like(TIME)
    figures = run_script(tmp_path, [vdda, it1, it1 / 4, zero, zero, zero, zero])
    assert figures["released"] == "0"
    assert float(figures["settle_us"]) == pytest.approx(1.0 + 4.605 - 0.9, abs=0.2)
    assert figures["release_step_pct"] == "100"


def test_a_release_too_near_the_end_fails(tmp_path):
    # four held windows and the release's own window must follow the release: 0.625 us
    vdda = np.clip(TIME / 1e-6, 0, 1) * 3.3
    it1 = exponential(160e-6, 0, 1e-6)
    zero = np.zeros_like(TIME)
    figures = run_script(tmp_path, [vdda, it1, it1 / 4, zero, zero, zero, bypass_gate(vdda, 19.5e-6)])
    assert figures["released"] == "0"
    assert figures["settle_us"] == "1000"


@pytest.mark.parametrize("step", [0.003, 0.006, -0.003])
def test_release_step_known_answers(step):
    it1 = np.where(TIME >= 10e-6, 160e-6 * (1 + step), 160e-6)
    assert settle.release_step(TIME, it1, 10e-6) == pytest.approx(step, rel=1e-3)


def test_a_settle_that_waits_for_the_release_is_late(tmp_path):
    # I_T1 is 2 % off until the filter is released at 10 us: the figure is after the release
    vdda = np.clip(TIME / 1e-6, 0, 1) * 3.3
    it1 = np.where(TIME >= 10e-6, 160e-6, 156.8e-6)
    zero = np.zeros_like(TIME)
    figures = run_script(tmp_path, [vdda, it1, it1 / 4, zero, zero, zero, bypass_gate(vdda, 10e-6)])
    assert figures["released"] == "1"
    assert float(figures["settle_us"]) >= 10.0 - 0.9
    assert float(figures["release_step_pct"]) == pytest.approx(100 * (160 / 156.8 - 1), rel=1e-3)


@pytest.mark.parametrize("content", [None, "", "0 1 0 2\n1 1 1 2\n"])
def test_missing_or_garbled_run_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "startup.dat").write_text(content)
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_clock_ripple_without_drift_settles():
    rng = np.random.default_rng(7)
    it1 = np.full_like(TIME, 160e-6) * (1 + 0.002 * np.sin(2 * np.pi * TIME / settle.PERIOD))
    cm2 = 0.004 * rng.standard_normal(TIME.size)
    settled_at, settled = settle.settle_time(TIME, it1, np.zeros_like(TIME), cm2, 0.9e-6)
    assert settled
    assert settled_at < 1e-6


def test_lowest_v2_common_mode_counts_from_the_supply_end(tmp_path):
    # a dip to 0.6 V during the ramp is left out, one to 0.7 V at 5 us is the figure
    vdda = np.clip(TIME / 1e-6, 0, 1) * 3.3
    it1 = exponential(160e-6, 0, 1e-6)
    zero = np.zeros_like(TIME)
    v2cm = np.full_like(TIME, 1.2)
    v2cm[(TIME > 0.5e-6) & (TIME < 0.8e-6)] = 0.6
    v2cm[(TIME > 5e-6) & (TIME < 5.2e-6)] = 0.7
    figures = run_script(tmp_path, [vdda, it1, it1 / 4, zero, zero, zero, bypass_gate(vdda, 15e-6), v2cm])
    assert float(figures["v2cm_min"]) == pytest.approx(0.7, abs=1e-6)
    assert settle.lowest_after(TIME, v2cm, 0.4e-6) == pytest.approx(0.6, abs=1e-6)


def test_wrdata_refuses_a_missing_column(tmp_path):
    import wrdata
    path = tmp_path / "short.dat"
    np.savetxt(path, np.column_stack([np.arange(12.0), np.ones(12), np.arange(12.0)]))
    with pytest.raises(ValueError):
        wrdata.read_wrdata(path, ["a", "b"])
