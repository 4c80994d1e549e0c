"""Reader for ngspice wrdata files: time, then one (time, value) pair of columns a vector."""
import numpy as np


def read_wrdata(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected time and {', '.join(columns)} from wrdata")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}
