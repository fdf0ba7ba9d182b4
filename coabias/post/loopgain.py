# ----------------------------------------------------------------------------
# loopgain.py    phase margin by double injection
# ----------------------------------------------------------------------------
import math
import sys

import numpy as np

from .waveform import WaveformError, report

LEAST_POINTS = 10
LOW_PHASE_LIMIT_DEG = 45.0


def read_response(path):
    """Frequency and complex response of one ngspice wrdata file of a complex AC vector."""
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise WaveformError(f"{path}:{number}: expected frequency, real and imaginary, "
                                f"found {len(words)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(values)

    if not rows:
        raise WaveformError(f"{path}: empty")
    if len(rows) < LEAST_POINTS:
        raise WaveformError(f"{path}: {len(rows)} points, fewer than {LEAST_POINTS}")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise WaveformError(f"{path}: frequency {frequency[0]:g} Hz is not positive")
    if not np.all(np.diff(frequency) > 0):
        raise WaveformError(f"{path}: frequency does not increase at every point")
    return frequency, data[:, 1] + 1j * data[:, 2]


def loop_gain(frequency_v, tv, frequency_i, ti):
    """Loop gain T from the voltage and current injection ratios on one grid."""
    if len(frequency_v) != len(frequency_i) or not np.allclose(frequency_v, frequency_i, rtol=1e-9, atol=0):
        raise WaveformError("the voltage and current injection runs have different frequency grids")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise WaveformError("tv + ti + 2 vanishes, so the loop gain is undefined")
    return gain


def margin(frequency, gain):
    """Least phase margin over every unity crossing, its frequency and the low-frequency gain in dB."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # low-frequency end
    if magnitude[0] <= 1:
        raise WaveformError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1, "
                            "so the margin is undecided")
    if abs(phase[0]) > LOW_PHASE_LIMIT_DEG:
        raise WaveformError(f"T has phase {phase[0]:.1f} deg at {frequency[0]:g} Hz, more than "
                            f"{LOW_PHASE_LIMIT_DEG:g} deg from 0 (positive feedback or a reversed break)")

    # unity crossings
    above = magnitude > 1
    edges = np.flatnonzero(above[:-1] != above[1:])
    if len(edges) == 0:
        raise WaveformError("|T| never falls through 1 in the sweep")

    # A loop still above unity at the top of the sweep may cross again beyond it,
    # so it is refused rather than judged on the crossings seen.
    if above[-1]:
        raise WaveformError(f"|T| is above 1 at {frequency[-1]:g} Hz, the top of the sweep")

    log_magnitude = np.log(magnitude)
    log_frequency = np.log(frequency)
    least = None
    for k in edges:
        share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        crossover = math.exp(log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
        phase_margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        if least is None or phase_margin < least[0]:
            least = (phase_margin, crossover)

    return float(least[0]), least[1], 20 * math.log10(magnitude[0])


def figures(folder):
    frequency_v, tv = read_response(folder / "tv.txt")
    frequency_i, ti = read_response(folder / "ti.txt")
    gain = loop_gain(frequency_v, tv, frequency_i, ti)
    phase_margin, crossover, dc_gain = margin(frequency_v, gain)
    return {"pm_deg": phase_margin, "crossover_hz": crossover, "dc_gain_db": dc_gain}


def main(argv=None):
    return report("loopgain", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
