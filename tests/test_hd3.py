import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "hd3.py"
TONE = 300e3


def run(tmp_path, data=None, text=None):
    target = tmp_path / "gm1_hd3_iout.txt"
    if data is not None:
        np.savetxt(target, data)
    if text is not None:
        target.write_text(text)
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def tone(hd3_dbc, periods=2, points=2001, phase=0.3):
    time = 2e-6 + np.linspace(0, periods / TONE, points)
    arg = 2 * np.pi * TONE * (time - 2e-6)
    current = 40e-6 * np.sin(arg) + 40e-6 * 10 ** (hd3_dbc / 20) * np.sin(3 * arg + phase)
    return np.column_stack([time, current])


@pytest.mark.parametrize("hd3", [-60.0, -66.0, -40.0])
def test_known_third_harmonic(tmp_path, hd3):
    result = run(tmp_path, tone(hd3))
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(hd3, abs=0.1)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0 and "hd3_dbc" not in result.stdout


def test_garbled_file_fails(tmp_path):
    result = run(tmp_path, text="1e-6 2e-5\nnot a number\n")
    assert result.returncode != 0 and "hd3_dbc" not in result.stdout


def test_window_of_wrong_length_fails(tmp_path):
    result = run(tmp_path, tone(-60.0, periods=3))
    assert result.returncode != 0 and "hd3_dbc" not in result.stdout


def test_window_slightly_short_fails(tmp_path):
    # 0.005 of a period short leaks the fundamental into bin 6 at about -57 dBc
    result = run(tmp_path, tone(-80.0, periods=1.995))
    assert result.returncode != 0 and "hd3_dbc" not in result.stdout


def test_second_harmonic_is_not_read_as_third(tmp_path):
    time = np.linspace(0, 2 / TONE, 2001)
    arg = 2 * np.pi * TONE * time
    current = 40e-6 * np.sin(arg) + 40e-6 * 1e-2 * np.sin(2 * arg) + 40e-6 * 1e-4 * np.sin(3 * arg)
    result = run(tmp_path, np.column_stack([time, current]))
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(-80.0, abs=0.1)
