import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sndr  # noqa: E402

N = sndr.BITS
K = np.arange(N)


def tone(amplitude, bin_=sndr.TONE_BIN):
    return amplitude * np.sin(2 * np.pi * bin_ * K / N)


def as_bits(values):
    """Values in -1..1 as the spectrum function reads bits: y = 2 b - 1."""
    return (values + 1) / 2


def test_spectrum_adds_to_power():
    rng = np.random.default_rng(1)
    noise = 0.1 * rng.standard_normal(N)
    assert sndr.spectrum(as_bits(tone(0.5))).sum() == pytest.approx(0.125, rel=1e-3)
    assert sndr.spectrum(as_bits(noise)).sum() == pytest.approx(np.mean(noise ** 2), rel=0.05)


def test_known_sndr_of_a_tone_in_white_noise():
    # white noise of variance s2 puts s2 / 2048 in each bin; the band counts bins 3 to 64 less the tone's 3
    rng = np.random.default_rng(2)
    noise = 0.05 * rng.standard_normal(N)
    value, level, _ = sndr.sndr(as_bits(tone(0.5) + noise))
    expected = 10 * np.log10(0.125 / (0.05 ** 2 * 59 / 2048))
    assert value == pytest.approx(expected, abs=0.5)
    assert level == pytest.approx(-6.02, abs=0.01)


def test_twice_the_amplitude_is_six_db():
    rng = np.random.default_rng(3)
    noise = 0.02 * rng.standard_normal(N)
    low, _, _ = sndr.sndr(as_bits(tone(0.2) + noise))
    high, _, _ = sndr.sndr(as_bits(tone(0.4) + noise))
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_harmonic_in_band_counts_and_out_of_band_does_not():
    floor = 1e-6 * np.random.default_rng(4).standard_normal(N)
    clean, _, _ = sndr.sndr(as_bits(tone(0.5) + tone(1e-4, 3 * sndr.TONE_BIN) + floor))
    distorted, _, _ = sndr.sndr(as_bits(tone(0.5) + tone(1e-2, 3 * sndr.TONE_BIN) + floor))
    outside, _, _ = sndr.sndr(as_bits(tone(0.5) + tone(1e-2, 200) + floor))
    assert distorted == pytest.approx(10 * np.log10(0.125 / 0.5e-4), abs=0.2)
    assert clean > distorted + 30
    assert outside > distorted + 30


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        sndr.sndr(as_bits(tone(0.5, 100)), tone_bin=100)


def test_script_reads_a_run(tmp_path):
    period = sndr.PERIOD
    bits = np.zeros(sndr.SETTLE_CYCLES + N + 5, int)
    bits[sndr.SETTLE_CYCLES:sndr.SETTLE_CYCLES + N] = (np.sin(2 * np.pi * sndr.TONE_BIN * K / N) > 0)
    time = np.arange(bits.size * 8) * period / 8
    index = np.clip(np.floor(time / period - 0.55).astype(int), 0, None)
    dout = 3.3 * bits[index]
    np.savetxt(tmp_path / "mod_tone.dat", np.column_stack([time, dout]))
    out = subprocess.run([sys.executable, str(Path(sndr.__file__))], capture_output=True, text=True, check=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"}).stdout
    figures = dict(line.split(" = ") for line in out.splitlines())
    # a square wave: the fundamental is 4/pi of full scale, its third harmonic is in band
    assert float(figures["signal_dbfs"]) == pytest.approx(20 * np.log10(4 / np.pi), abs=0.1)
    assert float(figures["sndr_db"]) == pytest.approx(9.5, abs=0.3)


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(Path(sndr.__file__))], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert run.returncode != 0
