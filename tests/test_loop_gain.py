import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_gain  # noqa: E402

SCRIPT = Path(loop_gain.__file__)
FREQ = np.logspace(1, 9, 801)


def two_pole(a0=1000.0, p1=1e4, p2=20e6, sign=1):
    s = 2j * np.pi * FREQ
    return sign * a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_two_pole(a0=1000.0, p1=1e4, p2=20e6):
    # |T| = 1 solved on a fine grid, phase from the two poles
    f = np.logspace(5, 9, 400001)
    mag = a0 / np.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))
    fu = f[np.argmin(np.abs(mag - 1))]
    return fu, 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))


def write_probe(path, vectors):
    columns = []
    for vector in vectors:
        columns += [FREQ, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_two_pole_loop_known_crossover_and_margin():
    fu, pm = exact_two_pole()
    result = loop_gain.margins(FREQ, two_pole())
    assert result["ugf_mhz"] == pytest.approx(fu / 1e6, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert result["loop_sign"] == 1


def test_second_pole_lower_gives_less_margin():
    near = loop_gain.margins(FREQ, two_pole(p2=5e6))
    far = loop_gain.margins(FREQ, two_pole(p2=40e6))
    assert near["pm_deg"] < far["pm_deg"] - 10


def test_twice_the_gain_moves_the_crossover_up():
    once = loop_gain.margins(FREQ, two_pole())
    twice = loop_gain.margins(FREQ, two_pole(a0=2000.0))
    assert twice["ugf_mhz"] > 1.3 * once["ugf_mhz"]
    assert twice["dc_gain_db"] == pytest.approx(once["dc_gain_db"] + 6.02, abs=0.01)


def test_positive_feedback_is_signed():
    assert loop_gain.margins(FREQ, two_pole(sign=-1))["loop_sign"] == -1


def test_loop_that_never_crosses_fails():
    with pytest.raises(ValueError):
        loop_gain.margins(FREQ, two_pole(a0=0.5))


def test_voltage_injection_alone():
    loop = two_pole()
    assert np.allclose(loop_gain.loop_from_probe([-loop, np.ones_like(loop)]), loop)


def test_tian_recovers_the_loop_from_both_runs():
    # Middlebrook: tv = T (1 + r) + r, ti = T (1 + 1/r) + 1/r for a source-to-load impedance ratio r
    loop = two_pole()
    ratio = 0.3
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    probe_current = -1 / (1 + ti)
    recovered = loop_gain.loop_from_probe([-tv, np.ones_like(loop), probe_current])
    assert np.allclose(recovered, loop)
    assert not np.allclose(loop_gain.loop_from_probe([-tv, np.ones_like(loop)]), loop)


def test_script_prints_figures(tmp_path):
    write_probe(tmp_path / "stb.dat", [-two_pole(), np.ones(FREQ.size, complex)])
    out = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, check=True).stdout
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["ugf_mhz", "pm_deg", "dc_gain_db", "loop_sign"]


@pytest.mark.parametrize("content", [None, "", "1 2 3\n4 5 6\n", "1 nan 0 1 1 0\n2 1 0 2 1 0\n3 1 0 3 1 0\n"])
def test_missing_or_garbled_probe_file_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "stb.dat").write_text(content)
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
