# ----------------------------------------------------------------------------
# waveform.py    reading bench waveforms and their side files
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform or side file that cannot be judged."""


def run_folder(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("no run folder: give one or set SIGNOFF_DIR")
    return Path(folder)


def report(name, argv, measure):
    """Print the figures that measure reads from the run folder; 2 when they cannot be judged."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = measure(run_folder(argv))
    except WaveformError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    for figure, value in figures.items():
        for one in value if isinstance(value, (list, tuple)) else [value]:
            print(f"{figure} = {one:.6g}")
    return 0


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
    time, (value,) = read_traces(path, 1)
    return time, value


def read_traces(path, count):
    """Time and count value columns of an ngspice wrdata file of count vectors.

    wrdata writes a time column before each vector; all must agree.
    """
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: not a waveform ({error})") from None
    if data.shape[0] < 2 or data.shape[1] < 2 * count:
        raise WaveformError(f"{path}: holds no waveform of {count} vector(s)")
    data = data[:, :2 * count]
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or not np.all(np.diff(time) > 0):
        raise WaveformError(f"{path}: time does not increase at every sample")
    for column in range(2, 2 * count, 2):
        if not np.allclose(data[:, column], time, rtol=0, atol=1e-15):
            raise WaveformError(f"{path}: the time columns of its vectors differ")
    return time, [data[:, column + 1] for column in range(0, 2 * count, 2)]


def whole_periods(length, frequency, what, tolerance=1e-3):
    """Number of periods of frequency in length, refused unless whole and at least one."""
    periods = length * frequency
    whole = round(periods)
    if periods < 1 - tolerance:
        raise WaveformError(f"the window holds {periods:.3f} {what} periods, less than one")
    if abs(periods - whole) > tolerance:
        raise WaveformError(f"the window holds {periods:.4f} {what} periods, not a whole number")
    return whole


def window_samples(time, value, start, stop, least):
    """The evenly spaced samples in [start, stop), at least least of them."""
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    samples = value[inside]
    if len(samples) < least:
        raise WaveformError(f"the window holds {len(samples)} samples, too few for the spectrum")
    steps = np.diff(time[inside])
    if steps.max() - steps.min() > 1e-3 * steps.mean():
        raise WaveformError("the waveform is not sampled evenly; linearize it first")
    return samples
