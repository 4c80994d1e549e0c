"""SNDR in 1 MHz of a 1-bit stream with a coherent tone, Hann window."""
import numpy as np

PERIOD = 15.625e-9
BAND = 1e6

# the transistor tone run
BITS = 4096
TONE_BIN = 19

# a Hann window spreads a coherent tone over its bin and one on each side
SIGNAL_SPREAD = 1
DC_BINS = 2


def spectrum(bits):
    """One-sided power spectrum of the +-1 bitstream under a Hann window, scaled so that bins add to power."""
    y = 2.0 * np.asarray(bits, float) - 1.0
    window = np.hanning(y.size + 1)[:-1]
    return 2 * np.abs(np.fft.rfft(y * window)) ** 2 / (y.size * np.sum(window ** 2))


def last_bin(count, band=BAND, period=PERIOD):
    """Highest bin inside the band for a record of count bits."""
    return int(np.floor(band * period * count))


def sndr(bits, tone_bin=TONE_BIN, band=BAND, period=PERIOD):
    """SNDR, signal level (dBFS) and in-band noise and distortion of a bitstream with a coherent tone."""
    power = spectrum(bits)
    last = last_bin(len(bits), band, period)
    signal = slice(tone_bin - SIGNAL_SPREAD, tone_bin + SIGNAL_SPREAD + 1)
    if not DC_BINS < tone_bin - SIGNAL_SPREAD or tone_bin + SIGNAL_SPREAD > last:
        raise ValueError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS + 1} to {last})")
    p_signal = power[signal].sum()
    in_band = power[DC_BINS + 1:last + 1].sum() - p_signal
    return 10 * np.log10(p_signal / in_band), 10 * np.log10(p_signal / 0.5), in_band
