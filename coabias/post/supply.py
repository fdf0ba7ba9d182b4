# ----------------------------------------------------------------------------
# supply.py    OUT after a step of VDD up and back down
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .waveform import WaveformError, read_numbers, read_traces, report

# VDD must move by at least this much for the run to show a step
LEAST_STEP_V = 0.3
LEAST_SAMPLES = 100


def span(time, value, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < LEAST_SAMPLES:
        raise WaveformError(f"the {what} window from {start * 1e6:.2f} us to {stop * 1e6:.2f} us holds "
                            f"{np.count_nonzero(inside)} samples, fewer than {LEAST_SAMPLES}")
    return value[inside]


def step_figures(time, out, vdd, up, down, end, edge, settle):
    """Lowest and highest OUT from settle after each edge to the next, and the highest OUT from
    the first edge on."""
    if not 0 < edge < settle < down - up or not up < down < end:
        raise WaveformError(f"window times out of order: up {up:g}, down {down:g}, end {end:g}, "
                            f"edge {edge:g}, settle {settle:g}")
    if time[0] > up or time[-1] < end * (1 - 1e-9):
        raise WaveformError(f"the waveform covers {time[0] * 1e6:.2f} us to {time[-1] * 1e6:.2f} us, "
                            f"not the step at {up * 1e6:.2f} us to {end * 1e6:.2f} us")

    before = span(time, vdd, time[0], up, "supply before the step").mean()
    high = span(time, vdd, up + edge, down, "supply at the top").mean()
    low = span(time, vdd, down + edge, end, "supply after the step").mean()
    if high - before < LEAST_STEP_V or high - low < LEAST_STEP_V:
        raise WaveformError(f"VDD went {before:.3f} V, {high:.3f} V, {low:.3f} V, which is no step")

    settled = []
    for start, stop, what in ((up + settle, down, "high supply"), (down + settle, end, "low supply")):
        window = span(time, out, start, stop, what)
        settled += [float(window.min()), float(window.max())]
    peak = float(span(time, out, up, end, "whole step").max())
    return {"settled_v": settled, "peak_v": peak}


def figures(folder):
    up, down, end, edge, settle = read_numbers(folder / "window.txt", 5)
    time, (out, vdd) = read_traces(folder / "out.txt", 2)
    return step_figures(time, out, vdd, up, down, end, edge, settle)


def main(argv=None):
    return report("supply", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
