# ----------------------------------------------------------------------------
# twotone.py    r_ratio of OUT by FFT over whole envelope periods
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .waveform import WaveformError, read_numbers, read_waveform, run_folder

# a window this far off a whole number of envelope periods is refused
PERIOD_TOLERANCE = 1e-3


def spectrum_ratio(time, value, start, stop, spacing):
    """Amplitudes of OUT at the spacing and at twice it, and their ratio, over [start, stop)."""
    periods = (stop - start) * spacing
    whole = round(periods)
    if periods < 1 - PERIOD_TOLERANCE:
        raise WaveformError(f"the window holds {periods:.3f} envelope periods, less than one")
    if abs(periods - whole) > PERIOD_TOLERANCE:
        raise WaveformError(f"the window holds {periods:.4f} envelope periods, not a whole number")
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    samples = value[inside]
    if len(samples) < 8 * whole:
        raise WaveformError(f"the window holds {len(samples)} samples, too few for the spectrum")
    steps = np.diff(time[inside])
    if steps.max() - steps.min() > 1e-3 * steps.mean():
        raise WaveformError("the waveform is not sampled evenly; linearize it first")
    spectrum = np.fft.rfft(samples - samples.mean())
    first = 2 * abs(spectrum[whole]) / len(samples)
    second = 2 * abs(spectrum[2 * whole]) / len(samples)
    if first <= 0:
        raise WaveformError("OUT has no component at the spacing")
    return first, second, second / first


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = run_folder(argv)
        start, stop, spacing = read_numbers(folder / "window.txt", 3)
        time, value = read_waveform(folder / "out.txt")
        first, second, ratio = spectrum_ratio(time, value, start, stop, spacing)
    except WaveformError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 2
    print(f"amp_df_v = {first:.6g}")
    print(f"amp_2df_v = {second:.6g}")
    print(f"r_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
