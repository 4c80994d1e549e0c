import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import density  # noqa: E402

SCRIPT = Path(density.__file__)
FIRST = density.SETTLE_CYCLES
LAST = density.SETTLE_CYCLES + density.COUNT_CYCLES
CYCLES = LAST + 10


def nrz(bits, vdd=3.3, period=density.PERIOD, points=16):
    """DOUT as the retiming latch makes it: bit k valid from (k + 0.55) to (k + 1.55) periods."""
    time = np.arange(len(bits) * points) * period / points
    index = np.floor(time / period - 0.55).astype(int)
    level = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, None)], 0)
    return time, vdd * level


def five_in_eight():
    bits = np.zeros(CYCLES, dtype=int)
    for k in range(5):
        bits[FIRST:LAST][k::8] = 1
    return bits


def test_known_density():
    time, dout = nrz(five_in_eight())
    assert density.bit_density(time, dout, 1.65) == pytest.approx(0.625)


def test_known_transition_density():
    # 11111000: two changes in every eight bits
    time, dout = nrz(five_in_eight())
    assert density.transition_density(time, dout, 1.65) == pytest.approx(2 / 8, abs=1 / 400)
    alternating = np.zeros(CYCLES, dtype=int)
    alternating[::2] = 1
    time, dout = nrz(alternating)
    assert density.transition_density(time, dout, 1.65) == 1.0


def test_settling_bits_are_not_counted():
    bits = np.ones(CYCLES, dtype=int)
    bits[FIRST:LAST] = 0
    time, dout = nrz(bits)
    assert density.bit_density(time, dout, 1.65) == 0.0
    time, dout = nrz(1 - bits)
    assert density.bit_density(time, dout, 1.65) == 1.0


def test_short_run_fails():
    time, dout = nrz(np.ones(LAST - 50, dtype=int))
    with pytest.raises(ValueError):
        density.bit_density(time, dout, 1.65)


def integrator_outputs(time, cm1_step=0.0, v1_rail=False):
    """Settled outputs with a clock-rate ripple; optionally a CM1 still moving after the settling cycles."""
    ripple = 0.05 * np.sin(2 * np.pi * time / density.PERIOD)
    cm1 = 0.99 + cm1_step * np.clip((time - FIRST * density.PERIOD) / (100 * density.PERIOD), 0, 1)
    v1 = np.where(v1_rail, 2.5, 0.2) + ripple
    return cm1 + v1 / 2, cm1 - v1 / 2, 1.19 + ripple, 1.19 - ripple


def test_loop_start_of_a_settled_loop():
    time = np.linspace(0, CYCLES * density.PERIOD, CYCLES * 64)
    cm1, cm2, v1 = density.loop_start(time, *integrator_outputs(time))
    assert cm1 == pytest.approx(0, abs=1e-4)
    assert cm2 == pytest.approx(0, abs=1e-4)
    assert v1 == pytest.approx(0.25, abs=0.002)


def test_loop_start_sees_a_moving_common_mode_and_a_railed_integrator():
    time = np.linspace(0, CYCLES * density.PERIOD, CYCLES * 64)
    cm1, _, _ = density.loop_start(time, *integrator_outputs(time, cm1_step=0.03))
    assert cm1 == pytest.approx(0.03, rel=0.01)
    _, _, v1 = density.loop_start(time, *integrator_outputs(time, v1_rail=True))
    assert v1 > 2.5


def test_script_fails_on_missing_or_garbled_file(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "PATH": "/usr/bin:/bin"}
    missing = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert missing.returncode != 0 and "density =" not in missing.stdout
    (tmp_path / "mod_dc.dat").write_text("0 1\nnot numbers\n")
    garbled = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0 and "density =" not in garbled.stdout


def test_script_reads_a_run(tmp_path):
    bits = np.zeros(CYCLES, dtype=int)
    bits[FIRST:LAST][:250] = 1
    time, dout = nrz(bits)
    outputs = integrator_outputs(time)
    columns = [time, dout]
    for values in outputs:
        columns += [time, values]
    np.savetxt(tmp_path / "mod_dc.dat", np.column_stack(columns))
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert figures["density"] == "0.6250"
    assert float(figures["transitions"]) == pytest.approx(1 / 400 * 1, abs=1e-9)
    assert float(figures["start_cm1_mv"]) < 0.1
