# ----------------------------------------------------------------------------
# ripple.py    the ripple on VDD of the ripple bench, and the worst phase
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .waveform import WaveformError, read_numbers, read_traces, report, whole_periods, window_samples

# supply range of the specification, V
SUPPLY_LOW_V = 1.35
SUPPLY_HIGH_V = 1.95

# the sine found on VDD must be the one asked for
AMPLITUDE_TOLERANCE = 0.10      # share of the asked amplitude
PHASE_TOLERANCE_DEG = 10.0
RANGE_TOLERANCE_V = 1e-4        # V, beyond the supply range


def supply_sine(time, vdd, start, stop, spacing, quiet):
    """Peak amplitude of VDD's component at the spacing over [start, stop), and its phase in
    degrees against the peaks of the envelope: 0 when the crest of the ripple falls on them.

    The envelope peaks when the tones start, at quiet, and every period after, so the phase
    read from the window's start is moved back by the window's offset from quiet."""
    whole = whole_periods(stop - start, spacing, "ripple")
    samples = window_samples(time, vdd, start, stop, 8 * whole)
    spectrum = np.fft.rfft(samples - samples.mean())
    component = spectrum[whole]
    amplitude = 2 * abs(component) / len(samples)
    offset_deg = 360.0 * (start - quiet) * spacing
    phase = (np.degrees(np.angle(component)) - offset_deg + 180.0) % 360.0 - 180.0
    return amplitude, phase


def phase_gap(first, second):
    """Distance of two phases in degrees, 0 to 180."""
    return abs((first - second + 180.0) % 360.0 - 180.0)


def check_supply(time, vdd, start, stop, spacing, asked_v, asked_deg, quiet):
    """The measured ripple, refused unless it is the asked one and VDD stays in its range."""
    if asked_v <= 0:
        raise WaveformError(f"the asked ripple is {asked_v:g} V, not a ripple")
    if not quiet < start:
        raise WaveformError(f"the window starts at {start:g} s, not after the tones start at {quiet:g} s")
    amplitude, phase = supply_sine(time, vdd, start, stop, spacing, quiet)
    if abs(amplitude / asked_v - 1) > AMPLITUDE_TOLERANCE:
        raise WaveformError(f"VDD carries {amplitude * 1e3:.2f} mV at the spacing, not the "
                            f"{asked_v * 1e3:.2f} mV asked")
    if phase_gap(phase, asked_deg) > PHASE_TOLERANCE_DEG:
        raise WaveformError(f"the ripple sits at {phase:.1f} deg against the envelope, not at "
                            f"{asked_deg:g} deg")
    low, high = float(vdd.min()), float(vdd.max())
    if low < SUPPLY_LOW_V - RANGE_TOLERANCE_V or high > SUPPLY_HIGH_V + RANGE_TOLERANCE_V:
        raise WaveformError(f"VDD spans {low:.4f} V to {high:.4f} V, outside {SUPPLY_LOW_V} V to "
                            f"{SUPPLY_HIGH_V} V")
    return {"vdd_ripple_mv": amplitude * 1e3, "vdd_ripple_deg": phase, "vdd_low_v": low, "vdd_high_v": high}


def figures(folder):
    start, stop, spacing, asked_v, asked_deg, quiet = read_numbers(folder / "window.txt", 6)
    time, (_, vdd) = read_traces(folder / "out.txt", 2)
    return check_supply(time, vdd, start, stop, spacing, asked_v, asked_deg, quiet)


def worst_phase(rippled, clean, ripple_v):
    """The phase whose figure moves furthest from the run without ripple, the move, and the move
    per volt of ripple. rippled maps each phase in degrees to its figure."""
    if not rippled:
        raise WaveformError("no rippled runs to compare")
    if ripple_v <= 0:
        raise WaveformError(f"the ripple is {ripple_v:g} V, not a ripple")
    values = [clean, *rippled.values()]
    if not all(np.isfinite(value) for value in values):
        raise WaveformError("a figure of the ripple comparison is not a number")
    phase = max(rippled, key=lambda key: abs(rippled[key] - clean))
    move = rippled[phase] - clean
    return phase, move, abs(move) / ripple_v


def main(argv=None):
    return report("ripple", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
