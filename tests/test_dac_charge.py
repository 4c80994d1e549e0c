import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dac_charge  # noqa: E402

SCRIPT = Path(dac_charge.__file__)
PERIOD = dac_charge.PERIOD
TIME = np.linspace(0, 2e-9 + 13 * PERIOD, 40001)
EDGES = 2e-9 + PERIOD * (np.arange(13) + 0.5) + 1e-9


def run(side, pulse=5e-15, leak=0.0, tail=(160e-6, 20e-6), toggling=True):
    """Pin currents of both DACs and DAC1's gate difference; `side` is +1 (OUTP high) or -1."""
    bit = np.floor((TIME - EDGES[0]) / PERIOD).astype(int) % 2 if toggling else np.zeros(TIME.size, int)
    bit[TIME < EDGES[0]] = 1
    gate = np.where(bit == 1, 0.6, -0.6)
    bump = sum(np.exp(-0.5 * ((TIME - edge) / 0.2e-9) ** 2) for edge in EDGES) / (0.2e-9 * np.sqrt(2 * np.pi))
    columns = []
    for current, scale in zip(tail, (1.0, 0.125)):
        flow = side * scale * (pulse * bump + leak)
        columns += [current * bit + flow, current * (1 - bit) - flow]
    return TIME, columns + [gate]


def test_known_charge_per_transition():
    dac1, dac2 = dac_charge.exchange(run(+1), run(-1))
    assert dac1["total"] == pytest.approx(5e-15, rel=0.02)
    assert dac1["transition"] == pytest.approx(5e-15, rel=0.02)
    assert dac2["total"] == pytest.approx(5e-15 / 8, rel=0.02)
    assert dac1["tail"] == pytest.approx(160e-6, rel=1e-3)
    assert dac1["duty"] == pytest.approx(0.5, abs=0.01)


def test_twice_the_charge_reads_twice():
    once = dac_charge.exchange(run(+1), run(-1))[0]["total"]
    twice = dac_charge.exchange(run(+1, pulse=10e-15), run(-1, pulse=10e-15))[0]["total"]
    assert twice == pytest.approx(2 * once, rel=0.01)


def test_static_leak_counts_in_the_total_only():
    dac1, _ = dac_charge.exchange(run(+1, pulse=0, leak=0.2e-6), run(-1, pulse=0, leak=0.2e-6))
    assert dac1["total"] == pytest.approx(0.2e-6 * PERIOD, rel=0.02)
    assert dac1["transition"] == pytest.approx(0, abs=1e-17)


def test_swapped_runs_swap_the_sign():
    dac1, _ = dac_charge.exchange(run(-1), run(+1))
    assert dac1["total"] == pytest.approx(-5e-15, rel=0.02)


def test_a_current_moving_between_sides_does_not_count():
    dac1, _ = dac_charge.exchange(run(+1, pulse=0), run(-1, pulse=0))
    assert dac1["total"] == pytest.approx(0, abs=1e-18)


def test_a_stuck_comparator_fails():
    with pytest.raises(ValueError):
        dac_charge.exchange(run(+1, toggling=False), run(-1, toggling=False))


def write(path, data):
    time, columns = data
    blocks = []
    for values in columns:
        blocks += [time, values]
    np.savetxt(path, np.column_stack(blocks))


def test_script_prints_figures(tmp_path):
    write(tmp_path / "dac_charge_a.dat", run(+1))
    write(tmp_path / "dac_charge_b.dat", run(-1))
    out = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["charge_pct"]) == pytest.approx(100 * 5e-15 / (160e-6 * PERIOD / 2), rel=0.02)
    assert float(figures["dac2_charge_pct"]) == pytest.approx(100 * 5e-15 / 8 / (20e-6 * PERIOD / 2), rel=0.02)


@pytest.mark.parametrize("content", [None, "", "0 1 0 2\n"])
def test_missing_or_garbled_run_fails(tmp_path, content):
    write(tmp_path / "dac_charge_a.dat", run(+1))
    if content is not None:
        (tmp_path / "dac_charge_b.dat").write_text(content)
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
