# ----------------------------------------------------------------------------
# twotone.py    r_ratio of OUT by FFT over whole envelope periods
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .waveform import WaveformError, read_numbers, read_waveform, report, whole_periods, window_samples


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


def figures(folder):
    start, stop, spacing = read_numbers(folder / "window.txt", 3)
    time, value = read_waveform(folder / "out.txt")
    first, second, ratio = spectrum_ratio(time, value, start, stop, spacing)
    return {"amp_df_v": first, "amp_2df_v": second, "r_ratio": ratio}


def main(argv=None):
    return report("twotone", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
