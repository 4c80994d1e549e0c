import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
from saffron.loop import PERIOD, LoopParameters, Tone, simulate  # noqa: E402
from saffron.spectrum import sndr  # noqa: E402

BITS = 65536
TONE_BIN = 307
AMPLITUDE = 0.401
DESIGN = LoopParameters()


def tone_sqnr(parameters, seed=0):
    """SQNR in 1 MHz and transition density for -6 dBFS near 300 kHz on 2^16 bits."""
    run = simulate(parameters, Tone(AMPLITUDE, TONE_BIN / (BITS * PERIOD)), BITS, settle=100, seed=seed)
    value, _, _ = sndr(run.bits, TONE_BIN)
    return value, np.mean(run.bits[1:] != run.bits[:-1])


@pytest.fixture(scope="module")
def design_sqnr():
    return tone_sqnr(DESIGN)


def test_sqnr_without_resonator():
    value, _ = tone_sqnr(replace(DESIGN, gmr_ratio=0))
    assert value == pytest.approx(54.5, abs=1.5)


def test_sqnr_with_resonator(design_sqnr):
    value, _ = design_sqnr
    assert value >= 58
    assert value > tone_sqnr(replace(DESIGN, gmr_ratio=0))[0] + 2


def test_dc_density():
    run = simulate(DESIGN, 0.2, 2 ** 17, settle=100)
    assert run.bits.mean() == pytest.approx(0.625, abs=0.005)


def test_twice_w1_is_caught(design_sqnr):
    value, transitions = design_sqnr
    fast_value, fast_transitions = tone_sqnr(replace(DESIGN, w1_ts=2 * DESIGN.w1_ts))
    assert value - fast_value > 6
    assert abs(transitions - fast_transitions) > 0.1


def test_swapped_dac_rails():
    swapped = replace(DESIGN, dac_sign=-1)
    density = simulate(swapped, 0.2, 4096, settle=100).bits.mean()
    assert density < 0.01 or density > 0.99
    value, _ = tone_sqnr(swapped)
    assert value < 10


def test_comparator_offset_hardly_matters(design_sqnr):
    value, _ = tone_sqnr(replace(DESIGN, offset=0.02))
    assert value == pytest.approx(design_sqnr[0], abs=1.5)


def test_comparator_offset_shifts_v2():
    # the loop holds v2 around -offset, so the offset shows in |v2| rather than in the bits
    tone = Tone(AMPLITUDE, TONE_BIN / (BITS * PERIOD))
    plain = simulate(DESIGN, tone, 4096, settle=100)
    shifted = simulate(replace(DESIGN, offset=0.2), tone, 4096, settle=100)
    assert shifted.v2_peak - plain.v2_peak == pytest.approx(0.2, abs=0.05)


def test_loop_delay_matters(design_sqnr):
    early, _ = tone_sqnr(replace(DESIGN, delay_ts=0.05))
    late, _ = tone_sqnr(replace(DESIGN, delay_ts=0.9))
    assert design_sqnr[0] - early > 5
    assert design_sqnr[0] - late > 5


def test_input_noise_density():
    # 2 uV/sqrt(Hz) over 1 MHz is 2 mV rms against a 0.2835 V rms tone
    value, _ = tone_sqnr(replace(DESIGN, noise_density=2e-6), seed=1)
    assert value == pytest.approx(20 * math.log10(AMPLITUDE / math.sqrt(2) / 2e-3), abs=0.5)


def test_first_integrator_leak_sets_dc_density():
    # with Gm_r = 0 the second integrator holds mean(v1) = y V_FS2, so the leak takes V_FS2/A1 from V_FS
    leaky = replace(DESIGN, gmr_ratio=0, a1=10)
    density = simulate(leaky, 0.2, 2 ** 17, settle=100).bits.mean()
    expected = 0.5 + 0.5 * 0.2 / (leaky.vfs + leaky.vfs2_ratio * leaky.vfs / leaky.a1)
    assert density == pytest.approx(expected, abs=0.0005)
    assert abs(density - 0.625) > 0.003


def test_gm1_cubic_gives_third_harmonic(design_sqnr):
    # u + c3 u^3 puts a third harmonic of c3 A^2 / 4 relative to the tone, inside the band at 900 kHz
    c3 = -0.1
    value, _ = tone_sqnr(replace(DESIGN, gm1_c3=c3))
    hd3 = abs(c3) * AMPLITUDE ** 2 / 4
    expected = -10 * math.log10(hd3 ** 2 + 10 ** (-design_sqnr[0] / 10))
    assert value == pytest.approx(expected, abs=1)


def test_dac_charge_costs_sqnr(design_sqnr):
    value, _ = tone_sqnr(replace(DESIGN, dac_charge=0.01))
    assert design_sqnr[0] - value > 2


@pytest.mark.parametrize("garbled", [
    {"w1_ts": -0.2},
    {"w2_ts": 0.0},
    {"delay_ts": 1.2},
    {"delay_ts": 0.0},
    {"w1_ts": math.nan},
    {"gmr_ratio": math.nan},
    {"vfs2_ratio": -0.3},
    {"dac_charge": 1.5},
    {"dac_sign": 0},
])
def test_garbled_parameters_fail(garbled):
    with pytest.raises(ValueError):
        LoopParameters(**garbled)


def test_too_few_steps_fail():
    with pytest.raises(ValueError):
        simulate(DESIGN, 0.0, 16, steps=8)


def test_tone_command(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(MODEL), NUMBA_NUM_THREADS="1", PYTHONDONTWRITEBYTECODE="1")
    out = subprocess.run([sys.executable, "-m", "saffron.tone", "--spectrum", str(tmp_path / "spectrum.txt")],
                         capture_output=True, text=True, check=True, env=environment).stdout
    figures = {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines())}
    assert figures["sndr_db"] > 56
    assert figures["signal_dbfs"] == pytest.approx(-6, abs=0.2)
    assert 0.5 < figures["transitions"] < 0.75
    assert figures[f"sndr_db_{BITS}"] >= 58

    spectrum = np.loadtxt(tmp_path / "spectrum.txt")
    assert spectrum.shape == (65, 3)
    assert spectrum[19, 1] == pytest.approx(296875)
    assert np.argmax(spectrum[3:, 2]) + 3 == 19
