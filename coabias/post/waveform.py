# ----------------------------------------------------------------------------
# waveform.py    reading bench waveforms and their side files
# ----------------------------------------------------------------------------
import math
import os
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform or side file that cannot be judged."""


def run_folder(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("no run folder: give one or set SIGNOFF_DIR")
    return Path(folder)


def read_numbers(path, count):
    """The first line of a side file, as count numbers."""
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise WaveformError(f"{path}: not numeric: {' '.join(words)!r}") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise WaveformError(f"{path}: expected {count} numbers, found {' '.join(words)!r}")
    return values


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file, time increasing."""
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: not a waveform ({error})") from None
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise WaveformError(f"{path}: holds no waveform")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or not np.all(np.diff(time) > 0):
        raise WaveformError(f"{path}: time does not increase at every sample")
    return time, value
