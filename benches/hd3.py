"""HD3 of the gm1_hd3 run: reads the differential output current and prints hd3_dbc."""
import os
import sys
import numpy as np

PERIODS = 2  # whole periods of the 300 kHz tone in the written window
TONE = 300e3

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "gm1_hd3_iout.txt")
try:
    data = np.loadtxt(path, ndmin=2)
except (OSError, ValueError) as err:
    sys.exit(f"hd3.py: cannot read {path}: {err}")
if data.shape[1] < 2 or data.shape[0] < 64 * PERIODS or not np.all(np.isfinite(data)):
    sys.exit(f"hd3.py: {path} is garbled or too short")
t, i = data[:, 0], data[:, 1]
# the window must hold whole periods closely: 0.005 of a period too short reads a -80 dBc HD3 as -57 dBc
if np.any(np.diff(t) <= 0) or abs((t[-1] - t[0]) * TONE - PERIODS) > 1e-4:
    sys.exit(f"hd3.py: {path} does not hold {PERIODS} whole periods on an increasing time axis")
# resample the window onto a uniform grid without its end point (coherent)
n = 64 * PERIODS * 16
grid = t[0] + (t[-1] - t[0]) * np.arange(n) / n
spectrum = np.abs(np.fft.rfft(np.interp(grid, t, i)))
hd3 = 20 * np.log10(spectrum[3 * PERIODS] / spectrum[PERIODS])
print(f"hd3_dbc = {hd3:.2f}")
