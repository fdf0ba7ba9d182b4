# ----------------------------------------------------------------------------
# supply.py    OUT and VQ over a step of VDD up and back down
# ----------------------------------------------------------------------------
import sys

import numpy as np

from coabias.sim.loop import INJECTING_V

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


def step_figures(time, out, vdd, rail, up, down, end, edge, held):
    """Highest OUT over the whole run, lowest and highest VQ rail from the first edge on, and, at
    rest, lowest and highest OUT from the first edge on."""
    if not 0 < edge < down - up or not up < down < end:
        raise WaveformError(f"window times out of order: up {up:g}, down {down:g}, end {end:g}, edge {edge:g}")
    if held not in (0, 1):
        raise WaveformError(f"the held flag is {held:g}, not 0 or 1")
    if time[0] > 0 or time[-1] < end * (1 - 1e-9):
        raise WaveformError(f"the waveform covers {time[0] * 1e6:.2f} us to {time[-1] * 1e6:.2f} us, "
                            f"not the run from 0 us to {end * 1e6:.2f} us")

    before = span(time, vdd, time[0], up, "supply before the step").mean()
    high = span(time, vdd, up + edge, down, "supply at the top").mean()
    low = span(time, vdd, down + edge, end, "supply after the step").mean()
    if high - before < LEAST_STEP_V or high - low < LEAST_STEP_V:
        raise WaveformError(f"VDD went {before:.3f} V, {high:.3f} V, {low:.3f} V, which is no step")

    lift = (span(time, out, time[0], up, "before the step") - span(time, rail, time[0], up, "before the step")).mean()
    if held and lift < INJECTING_V:
        raise WaveformError(f"OUT stands {lift * 1e3:.0f} mV above VQ before the step with X held, "
                            f"so the injection is not on")
    if not held and lift > INJECTING_V:
        raise WaveformError(f"OUT stands {lift * 1e3:.0f} mV above VQ before the step at rest")

    after = span(time, out, up, end, "after the first edge")
    rail_after = span(time, rail, up, end, "after the first edge")
    figures = {"peak_v": float(span(time, out, time[0], end, "whole run").max()),
               "rail_v": [float(rail_after.min()), float(rail_after.max())]}
    if not held:
        figures["vq_v"] = [float(after.min()), float(after.max())]
        figures["vq_low_v"] = float(after.min())
        figures["vq_high_v"] = float(after.max())
    return figures


def figures(folder):
    up, down, end, edge, held = read_numbers(folder / "window.txt", 5)
    time, (out, vdd, rail) = read_traces(folder / "out.txt", 3)
    return step_figures(time, out, vdd, rail, up, down, end, edge, held)


def main(argv=None):
    return report("supply", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
