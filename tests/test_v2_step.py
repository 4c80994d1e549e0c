import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import v2_step  # noqa: E402

SCRIPT = Path(v2_step.__file__)
PERIOD = 15.625e-9
TIME = np.linspace(0, 2e-9 + 11 * PERIOD, 40001)
EDGES = 27.5e-9 + 2 * PERIOD * np.arange(5)
TAIL, RZ, C2 = 20e-6, 8.2e3, 1.9e-12


def run(share=0.0, overshoot=0.0, toggling=True):
    """C2 voltage, v2 and DAC2's channel current with a step of `share` Rz I_T2 towards each new bit."""
    current = np.full(TIME.size, -TAIL)
    vc2_extra = np.zeros(TIME.size)
    for k, edge in enumerate(EDGES if toggling else []):
        sign = 1 if k % 2 == 0 else -1
        late = TIME - edge
        current += sign * TAIL * (1 + np.tanh(late / 0.15e-9))
        # a channel overshoot that decays is the DAC's own charge and must not count
        current += sign * overshoot * TAIL * np.where(late > 0, np.exp(-np.abs(late) / 1e-9), 0)
        vc2_extra += sign * share * RZ * TAIL / 2 * (1 + np.tanh((late - 0.3e-9) / 0.3e-9))
    into_c2 = -current / 2
    charge = np.concatenate([[0], np.cumsum(np.diff(TIME) * (into_c2[1:] + into_c2[:-1]) / 2)])
    vc2 = charge / C2 + vc2_extra
    return TIME, vc2, vc2 + RZ * into_c2, current


def figures(data):
    result = v2_step.steps(*data)
    share = np.array([-s["extra"] / s["rz"] for s in result])
    rising = np.array([s["rising"] for s in result])
    return np.max(np.abs(share)), np.mean(share[rising]), np.mean(share[~rising]), result


def test_known_step():
    worst, rise, fall, result = figures(run(share=0.02))
    assert worst == pytest.approx(0.02, rel=0.02)
    assert rise == pytest.approx(0.02, rel=0.02)
    assert fall == pytest.approx(0.02, rel=0.02)
    assert abs(result[0]["rz"]) == pytest.approx(RZ * TAIL, rel=0.01)


def test_twice_the_step_reads_twice():
    assert figures(run(share=0.04))[0] == pytest.approx(2 * figures(run(share=0.02))[0], rel=0.01)


def test_step_with_the_bit_reads_negative():
    worst, rise, fall, _ = figures(run(share=-0.02))
    assert worst == pytest.approx(0.02, rel=0.02)
    assert rise == pytest.approx(-0.02, rel=0.02)
    assert fall == pytest.approx(-0.02, rel=0.02)


def test_channel_overshoot_is_not_a_step():
    worst = figures(run(overshoot=0.1))[0]
    assert worst < 2e-4


def test_no_step_reads_zero():
    assert figures(run())[0] < 2e-4


def test_a_current_that_never_switches_fails():
    with pytest.raises(ValueError):
        v2_step.steps(*run(toggling=False))


def write(path, data):
    time, *columns = data
    np.savetxt(path, np.column_stack([block for values in columns for block in (time, values)]))


def test_script_prints_figures(tmp_path):
    write(tmp_path / "v2_step.dat", run(share=0.02))
    out = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["v2_step_pct"]) == pytest.approx(2.0, rel=0.02)
    assert float(figures["v2_rz_step_mv"]) == pytest.approx(1e3 * RZ * TAIL, rel=0.01)


@pytest.mark.parametrize("content", [None, "", "0 1 0 2\n"])
def test_missing_or_garbled_run_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "v2_step.dat").write_text(content)
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
