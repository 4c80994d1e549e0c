import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import recovery  # noqa: E402

SCRIPT = Path(recovery.__file__)
PERIOD = recovery.PERIOD
TIME = np.arange(0, 300.5 * PERIOD, PERIOD / 40)
CYCLE = np.floor(TIME / PERIOD + 1e-9).astype(int)


def record(back_at=160, overload=(40, 140), v1_after=1.0, extra_run_at=None, vdd=3.3):
    """A loop that alternates at zero input, sits at ones with railed integrators during the overload and
    returns to its zero-input state at cycle back_at (bits and v1 together)."""
    vin = np.where((TIME >= overload[0] * PERIOD + 2.5e-9) & (TIME < overload[1] * PERIOD + 2.5e-9), 0.96, 0.0)
    normal = np.where(CYCLE % 2, 0.15, -0.15)
    railed = (CYCLE > overload[0]) & (CYCLE < back_at)
    v1 = np.where(railed, v1_after, normal)
    v2 = np.where(railed, 0.6, normal * 1.5)

    # the bit of decision k appears on DOUT from k + 0.5 to k + 1.5 periods
    decision = np.floor(TIME / PERIOD - 0.5).astype(int)
    bits = np.where((decision > overload[0]) & (decision < back_at), 1, decision % 2)
    if extra_run_at is not None:
        bits = np.where((decision >= extra_run_at) & (decision < extra_run_at + 3), 1, bits)
    v2cm = np.where(railed, 0.7, 1.2)
    return {"vdda": np.full_like(TIME, vdd), "inp": 1.5 + vin / 2, "inn": 1.5 - vin / 2,
            "dout": bits * vdd, "v1p": 1 + v1 / 2, "v1n": 1 - v1 / 2, "v2p": v2cm + v2 / 2, "v2n": v2cm - v2 / 2}


def run_script(tmp_path, columns):
    blocks = []
    for name in recovery.COLUMNS:
        blocks += [TIME, columns[name]]
    np.savetxt(tmp_path / "mod_overload.dat", np.column_stack(blocks))
    out = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, check=True).stdout
    return dict(line.split(" = ") for line in out.splitlines())


def test_known_recovery(tmp_path):
    figures = run_script(tmp_path, record(back_at=160))
    # the overload input falls in cycle 140, so the first decision on zero input is at cycle 141
    assert figures["recovery_cycles"] == "19"
    assert float(figures["v1_bound_v"]) == pytest.approx(1.2 * 0.15)
    assert float(figures["v2_bound_v"]) == pytest.approx(1.2 * 0.225)
    assert figures["run_limit"] == "2"
    assert float(figures["overload_density"]) == pytest.approx(1.0)
    assert float(figures["v2cm_min_overload"]) == pytest.approx(0.7)


def test_a_later_return_shifts_the_figure(tmp_path):
    assert run_script(tmp_path, record(back_at=174))["recovery_cycles"] == "33"


def test_a_late_run_of_equal_bits_counts(tmp_path):
    # ones at 190..192 join the ones of 189 and 193 into a run of five
    assert run_script(tmp_path, record(back_at=160, extra_run_at=190))["recovery_cycles"] == "53"


def test_twice_the_bound_is_not_normal():
    columns = record(back_at=160)
    columns["v1p"] = np.where(CYCLE > 160, 1 + 0.15, columns["v1p"])
    columns["v1n"] = np.where(CYCLE > 160, 1 - 0.15, columns["v1n"])
    time = TIME
    start, removal = recovery.overload_window(time, columns["inp"] - columns["inn"])
    cycles, v1, v2, bits = recovery.per_cycle(time, columns)
    back, _ = recovery.recovery(cycles, v1, v2, bits, start, removal)
    assert back == recovery.NOT_RECOVERED


def test_a_loop_that_never_returns(tmp_path):
    assert run_script(tmp_path, record(back_at=400))["recovery_cycles"] == str(recovery.NOT_RECOVERED)


def test_window_of_a_negative_overload():
    vin = np.where((TIME >= 40 * PERIOD + 2.5e-9) & (TIME < 140 * PERIOD + 2.5e-9), -0.96, 0.0)
    assert recovery.overload_window(TIME, vin) == (41, 141)


def test_longest_run():
    assert recovery.longest_run(np.array([1, 0, 0, 1, 1, 1, 0])) == 3
    assert recovery.longest_run(np.array([1, 0, 1, 0])) == 1


@pytest.mark.parametrize("content", [None, "", "0 1 0 2\n1 1 1 2\n"])
def test_missing_or_garbled_run_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "mod_overload.dat").write_text(content)
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_a_record_without_overload_fails(tmp_path):
    columns = record()
    columns["inp"] = np.full_like(TIME, 1.5)
    columns["inn"] = np.full_like(TIME, 1.5)
    blocks = []
    for name in recovery.COLUMNS:
        blocks += [TIME, columns[name]]
    np.savetxt(tmp_path / "mod_overload.dat", np.column_stack(blocks))
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
