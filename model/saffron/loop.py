"""State equations of the second-order CIFB loop, integrated between clock edges.

Time runs in clock periods. Both integrators have floating capacitors, so each sees half its differential
current and w = Gm/(2 C). With currents in units of each stage's own Gm:

    dv1/dt = w1 Ts (g1(u) - y V_FS - (Gm_r/Gm1) v2 - v1/A1)
    dvc/dt = w2 Ts j,   j = g2(v1) - y V_FS2 - v2/A2
    v2 = vc + (Rz Gm2 / 2) j

with g(v) = v + c3 v^3 and y = +1 when DOUT = 1. The comparator takes sign(v2 + offset) on the rising edge
and the DAC follows delay_ts periods later.
"""
import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from .spectrum import PERIOD

MIN_STEPS = 32


@dataclass(frozen=True)
class LoopParameters:
    w1_ts: float = 0.2
    w2_ts: float = 0.4
    vfs: float = 0.8
    vfs2_ratio: float = 0.3
    gmr_ratio: float = 0.035
    rz_gm2: float = 0.6
    delay_ts: float = 0.55
    offset: float = 0.0
    a1: float = math.inf
    a2: float = math.inf
    gm1_c3: float = 0.0
    gm2_c3: float = 0.0
    dac_charge: float = 0.0
    noise_density: float = 0.0
    # -1 models a DAC wired with the wrong polarity
    dac_sign: int = 1

    def __post_init__(self):
        for name in ("w1_ts", "w2_ts", "vfs", "vfs2_ratio", "a1", "a2"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("gmr_ratio", "rz_gm2", "noise_density"):
            value = getattr(self, name)
            if not (value >= 0 and math.isfinite(value)):
                raise ValueError(f"{name} must be finite and not negative, not {value}")
        for name in ("w1_ts", "w2_ts", "vfs", "vfs2_ratio", "offset", "gm1_c3", "gm2_c3"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite, not {getattr(self, name)}")
        if not 0 < self.delay_ts < 1:
            raise ValueError(f"delay_ts must lie inside one period, not {self.delay_ts}")
        if not 0 <= self.dac_charge < 1:
            raise ValueError(f"dac_charge must be a fraction of v1 in 0..1, not {self.dac_charge}")
        if self.dac_sign not in (1, -1):
            raise ValueError(f"dac_sign must be 1 or -1, not {self.dac_sign}")


@dataclass(frozen=True)
class Tone:
    """Differential input u = offset + amplitude sin(2 pi frequency t + phase), t = 0 at the first edge."""
    amplitude: float
    frequency: float
    phase: float = 0.0
    offset: float = 0.0


@dataclass(frozen=True)
class Run:
    bits: np.ndarray
    v1_peak: float
    v2_peak: float


@njit(cache=False)
def _cubic(v, c3):
    return v + c3 * v * v * v


@njit(cache=False)
def _rates(v1, vc, u, y, coefficients):
    """dv1/dt and dvc/dt per period, and v2."""
    w1, w2, vfs, vfs2, gmr, rz, leak1, leak2, c3_1, c3_2 = coefficients

    # v2 and the branch current solved together through Rz
    j = (_cubic(v1, c3_2) - y * vfs2 - leak2 * vc) / (1.0 + leak2 * rz / 2)
    v2 = vc + rz / 2 * j

    dv1 = w1 * (_cubic(u, c3_1) - y * vfs - gmr * v2 - leak1 * v1)
    dvc = w2 * j
    return dv1, dvc, v2


@njit(cache=False)
def _input(t, dc, amplitude, omega, phase):
    return dc + amplitude * math.sin(omega * t + phase)


@njit(cache=False)
def _segment(v1, vc, t, y, count, h, sigma, coefficients, dc, amplitude, omega, phase):
    """count RK4 steps of length h with y held; input noise held over each step."""
    v1_peak = 0.0
    v2_peak = 0.0
    for _ in range(count):
        noise = sigma * np.random.standard_normal() if sigma > 0 else 0.0
        u0 = _input(t, dc, amplitude, omega, phase) + noise
        u_half = _input(t + h / 2, dc, amplitude, omega, phase) + noise
        u1 = _input(t + h, dc, amplitude, omega, phase) + noise

        k1_1, k1_c, _ = _rates(v1, vc, u0, y, coefficients)
        k2_1, k2_c, _ = _rates(v1 + h / 2 * k1_1, vc + h / 2 * k1_c, u_half, y, coefficients)
        k3_1, k3_c, _ = _rates(v1 + h / 2 * k2_1, vc + h / 2 * k2_c, u_half, y, coefficients)
        k4_1, k4_c, _ = _rates(v1 + h * k3_1, vc + h * k3_c, u1, y, coefficients)
        v1 += h / 6 * (k1_1 + 2 * k2_1 + 2 * k3_1 + k4_1)
        vc += h / 6 * (k1_c + 2 * k2_c + 2 * k3_c + k4_c)
        t += h

        _, _, v2 = _rates(v1, vc, u1, y, coefficients)
        v1_peak = max(v1_peak, abs(v1))
        v2_peak = max(v2_peak, abs(v2))
    return v1, vc, t, v1_peak, v2_peak


@njit(cache=False)
def _run(coefficients, offset, delay, dac_charge, dac_sign, sigmas, dc, amplitude, omega, phase,
         cycles, settle, steps_before, steps_after, seed):
    np.random.seed(seed)
    bits = np.zeros(cycles, np.uint8)
    v1 = 0.0
    vc = 0.0
    t = 0.0
    y = -float(dac_sign)
    v1_peak = 0.0
    v2_peak = 0.0

    for cycle in range(settle + cycles):
        # comparator on the rising edge
        _, _, v2 = _rates(v1, vc, _input(t, dc, amplitude, omega, phase), y, coefficients)
        bit = 1 if v2 + offset > 0 else 0
        counted = cycle >= settle
        if counted:
            bits[cycle - settle] = bit

        # old DAC value until the retimed edge
        v1, vc, t, peak1, peak2 = _segment(v1, vc, t, y, steps_before, delay / steps_before, sigmas[0],
                                           coefficients, dc, amplitude, omega, phase)
        if counted:
            v1_peak = max(v1_peak, peak1)
            v2_peak = max(v2_peak, peak2)

        # DAC edge, with the charge a transition takes from C1
        y_new = dac_sign * (2.0 * bit - 1.0)
        if y_new != y:
            v1 *= 1.0 - dac_charge
        y = y_new

        v1, vc, t, peak1, peak2 = _segment(v1, vc, t, y, steps_after, (1.0 - delay) / steps_after, sigmas[1],
                                           coefficients, dc, amplitude, omega, phase)
        # the segment's time sum drifts by rounding, so restart it on the edge
        t = float(cycle + 1)
        if counted:
            v1_peak = max(v1_peak, peak1)
            v2_peak = max(v2_peak, peak2)

    return bits, v1_peak, v2_peak


def simulate(parameters, u, cycles, settle=100, seed=0, steps=MIN_STEPS):
    """Run the loop on u (volts, or a Tone) and return the bits of the cycles after settle.

    Bit k is the comparator's decision on rising edge settle + k.
    """
    p = parameters
    if steps < MIN_STEPS:
        raise ValueError(f"at least {MIN_STEPS} steps a period, not {steps}")
    if cycles < 1 or settle < 0:
        raise ValueError(f"need at least one counted cycle and no negative settling, not {cycles} and {settle}")
    tone = u if isinstance(u, Tone) else Tone(0.0, 0.0, 0.0, float(u))
    if not all(math.isfinite(value) for value in (tone.amplitude, tone.frequency, tone.phase, tone.offset)):
        raise ValueError(f"input {tone} is not finite")

    steps_before = max(1, round(steps * p.delay_ts))
    steps_after = max(1, steps - steps_before)
    # white noise of one-sided density e held over a step of h seconds has variance e^2 / (2 h)
    sigmas = np.array([p.noise_density / math.sqrt(2 * length * PERIOD / count)
                       for length, count in ((p.delay_ts, steps_before), (1 - p.delay_ts, steps_after))])

    coefficients = (float(p.w1_ts), float(p.w2_ts), float(p.vfs), float(p.vfs2_ratio * p.vfs),
                    float(p.gmr_ratio), float(p.rz_gm2), 1.0 / p.a1, 1.0 / p.a2, float(p.gm1_c3), float(p.gm2_c3))
    bits, v1_peak, v2_peak = _run(coefficients, float(p.offset), float(p.delay_ts), float(p.dac_charge),
                                  float(p.dac_sign), sigmas, float(tone.offset), float(tone.amplitude),
                                  2 * math.pi * tone.frequency * PERIOD, float(tone.phase),
                                  int(cycles), int(settle), steps_before, steps_after, int(seed))
    return Run(bits, v1_peak, v2_peak)
