# ----------------------------------------------------------------------------
# imd3.py    IMD3 of the two bench drivers by FFT, and improve_db
# ----------------------------------------------------------------------------
import math
import sys

import numpy as np

from .waveform import WaveformError, read_numbers, read_traces, report, whole_periods, window_samples


def tone_bins(start, stop, spacing, carrier):
    """FFT bins of the lower and upper tone and of 2 f1 - f2 and 2 f2 - f1.

    The window must hold whole envelope periods and whole carrier periods,
    and both tones must fall on a bin.
    """
    length = stop - start
    whole_periods(length, spacing, "envelope")
    whole_periods(length, carrier, "carrier")
    low = whole_periods(length, carrier - spacing / 2, "lower tone")
    high = whole_periods(length, carrier + spacing / 2, "upper tone")
    if high <= low:
        raise WaveformError(f"the tones fall on bins {low} and {high}; the window is too short to part them")
    return low, high, 2 * low - high, 2 * high - low


def sidebands(samples, bins):
    """Lower and upper third-order products in dBc, each against the nearer tone."""
    low, high, im_low, im_high = bins
    if len(samples) <= 2 * im_high:
        raise WaveformError(f"{len(samples)} samples alias the upper product at bin {im_high}")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if spectrum[low] <= 0 or spectrum[high] <= 0:
        raise WaveformError("the output holds no tone")
    return tuple(20 * math.log10(max(spectrum[product], 1e-300) / spectrum[tone])
                 for product, tone in ((im_low, low), (im_high, high)))


def trace_sidebands(time, wave, start, stop, spacing, carrier):
    """Lower and upper products of one written output over the window, dBc."""
    bins = tone_bins(start, stop, spacing, carrier)
    return sidebands(window_samples(time, wave, start, stop, 2 * bins[3] + 1), bins)


def improvement(fixed, biased):
    """Worse sideband of the fixed-bias copy minus the worse of the biased one, dB."""
    return max(fixed) - max(biased)


def run_sidebands(folder, copies):
    """(lower, upper) products in dBc of each of the first copies vectors in a run's drivers.txt."""
    start, stop, spacing, carrier = read_numbers(folder / "window.txt", 4)
    time, waves = read_traces(folder / "drivers.txt", copies)
    return [trace_sidebands(time, wave, start, stop, spacing, carrier) for wave in waves]


def figures(folder):
    biased, fixed = run_sidebands(folder, 2)
    printed = {}
    for copy, (lower, upper) in (("fixed", fixed), ("biased", biased)):
        printed[f"im3_low_{copy}_dbc"] = lower
        printed[f"im3_high_{copy}_dbc"] = upper
    printed["improve_db"] = improvement(fixed, biased)
    return printed


def main(argv=None):
    return report("imd3", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
