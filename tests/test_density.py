import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import density  # noqa: E402

SCRIPT = Path(density.__file__)


def nrz(bits, vdd=3.3, period=density.PERIOD, points=16):
    """DOUT as the retiming latch makes it: bit k valid from (k + 0.55) to (k + 1.55) periods."""
    time = np.arange(len(bits) * points) * period / points
    index = np.floor(time / period - 0.55).astype(int)
    level = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, None)], 0)
    return time, vdd * level


def test_known_density():
    bits = np.zeros(460, dtype=int)
    bits[50:450][::8] = 1
    bits[50:450][1::8] = 1
    bits[50:450][2::8] = 1
    bits[50:450][3::8] = 1
    bits[50:450][4::8] = 1
    time, dout = nrz(bits)
    assert density.bit_density(time, dout, 1.65) == pytest.approx(0.625)


def test_settling_bits_are_not_counted():
    bits = np.ones(460, dtype=int)
    bits[50:450] = 0
    time, dout = nrz(bits)
    assert density.bit_density(time, dout, 1.65) == 0.0
    bits = 1 - bits
    time, dout = nrz(bits)
    assert density.bit_density(time, dout, 1.65) == 1.0


def test_short_run_fails():
    time, dout = nrz(np.ones(300, dtype=int))
    with pytest.raises(ValueError):
        density.bit_density(time, dout, 1.65)


def test_script_fails_on_missing_or_garbled_file(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "PATH": "/usr/bin:/bin"}
    missing = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert missing.returncode != 0 and "density =" not in missing.stdout
    (tmp_path / "mod_dc.dat").write_text("0 1\nnot numbers\n")
    garbled = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0 and "density =" not in garbled.stdout


def test_script_reads_a_run(tmp_path):
    bits = np.zeros(460, dtype=int)
    bits[50:450][:250] = 1
    time, dout = nrz(bits)
    np.savetxt(tmp_path / "mod_dc.dat", np.column_stack([time, dout, time, dout]))
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.strip() == "density = 0.6250"
