# ----------------------------------------------------------------------------
# twotone.py    r_ratio of OUT by FFT, kick of the switch and edge gap
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .switching import edge_gap, injection_ends, kick
from .waveform import WaveformError, read_numbers, read_traces, read_waveform, report, whole_periods, window_samples


def spectrum_ratio(time, value, start, stop, spacing):
    """Amplitudes of OUT at the spacing and at twice it, and their ratio, over [start, stop)."""
    whole = whole_periods(stop - start, spacing, "envelope")
    samples = window_samples(time, value, start, stop, 8 * whole)
    spectrum = np.fft.rfft(samples - samples.mean())
    first = 2 * abs(spectrum[whole]) / len(samples)
    second = 2 * abs(spectrum[2 * whole]) / len(samples)
    if first <= 0:
        raise WaveformError("OUT has no component at the spacing")
    return first, second, second / first


def switching(folder, time, value, start, stop):
    """Kick of the switch and edge gap at the ends of injections in the window, and the edge gap
    at their starts; none where the drive never ended or started an injection there."""
    gate_time, (gs, g3) = read_traces(folder / "gates.txt", 2)
    if len(gate_time) != len(time) or not np.allclose(gate_time, time, rtol=0, atol=1e-15):
        raise WaveformError("gates.txt and out.txt are not sampled at the same times")
    figures = {}
    ends = injection_ends(time, gs, start, stop)
    if ends:
        figures["kick_mv"] = kick(time, value, ends) * 1e3
        figures["edge_gap_ps"] = edge_gap(time, gs, g3, ends) * 1e12
    starts = injection_ends(time, gs, start, stop, rising=False)
    if starts:
        figures["edge_gap_on_ps"] = edge_gap(time, gs, g3, starts, rising=False) * 1e12
    return figures


def figures(folder):
    start, stop, spacing = read_numbers(folder / "window.txt", 3)
    time, value = read_waveform(folder / "out.txt")
    first, second, ratio = spectrum_ratio(time, value, start, stop, spacing)
    return {"amp_df_v": first, "amp_2df_v": second, "r_ratio": ratio, **switching(folder, time, value, start, stop)}


def main(argv=None):
    return report("twotone", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
