import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import comp_regen  # noqa: E402

SCRIPT = Path(comp_regen.__file__)
PERIOD = 15.625e-9
VDD = 3.0
TIME = np.arange(0, 2e-9 + 3 * PERIOD, 5e-12)
RISES = 2e-9 + PERIOD * np.arange(3)


def edge(start, width=0.2e-9):
    """0 before start, 1 after start + width, linear between."""
    return np.clip((TIME - start) / width, 0, 1)


def record(vin, regen=1e-9, flip=0.2e-9, sign=1, repeat=False, cm=0.6):
    """Three decisions on a constant input; the StrongARM splits regen after each rise (VDD/2 apart at that
    time), the SR latch flips flip later on the first decision, and D follows Q after each fall."""
    clock = np.zeros_like(TIME)
    split = np.zeros_like(TIME)
    for rise in RISES:
        clock += edge(rise - 0.1e-9) - edge(rise + PERIOD / 2 - 0.1e-9)
        split += edge(rise + regen - 0.1e-9) - edge(rise + PERIOD / 2 + 0.2e-9)
    direction = np.sign(vin) * sign
    q = -direction + 2 * direction * edge(RISES[0] + regen + flip - 0.15e-9)
    d = q if not repeat else -q
    d = np.where(TIME < RISES[0] + PERIOD / 2 + 0.3e-9, -direction, d)
    return [np.full_like(TIME, VDD), VDD * clock, cm + vin / 2 + 0 * TIME, cm - vin / 2 + 0 * TIME,
            VDD / 2 * (1 + direction * split), VDD / 2 * (1 - direction * split),
            VDD / 2 * (1 + q), VDD / 2 * (1 - q), VDD / 2 * (1 + d)]


def write(path, columns):
    blocks = []
    for values in columns:
        blocks += [TIME, values]
    np.savetxt(path, np.column_stack(blocks))


def run_script(tmp_path, runs, check=True):
    for (tag, vd), columns in runs.items():
        write(tmp_path / f"comp_regen_{tag}_{vd}.dat", columns)
    out = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, check=check)
    if not check:
        return out.returncode
    return dict(line.split(" = ") for line in out.stdout.splitlines() if " = " in line)


def four(regen=1e-9, small=1e-3, large=0.1, **options):
    return {("0.6", "1m"): record(small, regen, **options), ("0.6", "-1m"): record(-small, regen, **options),
            ("0.6", "0.1"): record(large, regen / 2, **options), ("0.6", "-0.1"): record(-large, regen / 2, **options)}


def test_known_regeneration_times(tmp_path):
    figures = run_script(tmp_path, four())
    # the first decision of each run also waits for the SR latch to flip, 0.2 ns after the split
    assert float(figures["regen_small_pos_ns"]) == pytest.approx(1.2, abs=0.02)
    assert float(figures["regen_small_neg_ns"]) == pytest.approx(1.2, abs=0.02)
    assert float(figures["regen_large_pos_ns"]) == pytest.approx(0.7, abs=0.02)
    assert float(figures["regen_ns"]) == pytest.approx(1.2, abs=0.02)
    assert figures["wrong_bits"] == "0"
    assert float(figures["cm_lowest_v"]) == pytest.approx(0.6)
    assert float(figures["vin_small_mv"]) == pytest.approx(1.0)


def test_twice_the_time_reads_twice(tmp_path):
    figures = run_script(tmp_path, four(regen=2e-9, flip=0.4e-9))
    assert float(figures["regen_small_pos_ns"]) == pytest.approx(2.4, abs=0.02)


def test_a_decision_of_the_wrong_sign_is_unresolved_and_wrong(tmp_path):
    runs = four()
    runs[("0.6", "1m")] = record(1e-3, sign=-1)
    figures = run_script(tmp_path, runs)
    assert float(figures["regen_small_pos_ns"]) == comp_regen.UNRESOLVED_NS
    assert figures["wrong_bits"] == "3"


def test_a_repeated_old_bit_is_counted(tmp_path):
    runs = four()
    runs[("0.6", "-0.1")] = record(-0.1, 0.5e-9, repeat=True)
    figures = run_script(tmp_path, runs)
    assert figures["wrong_bits"] == "3"


def test_a_decision_after_the_falling_edge_is_unresolved(tmp_path):
    figures = run_script(tmp_path, four(regen=8e-9))
    assert float(figures["regen_ns"]) == comp_regen.UNRESOLVED_NS


def test_a_missing_input_fails(tmp_path):
    runs = four()
    del runs[("0.6", "-1m")]
    assert run_script(tmp_path, runs, check=False) != 0


@pytest.mark.parametrize("content", [None, "", "0 1 0 2\n1 1 1 2\n"])
def test_missing_or_garbled_record_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "comp_regen_0.6_1m.dat").write_text(content)
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
