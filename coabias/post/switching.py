# ----------------------------------------------------------------------------
# switching.py    kick of the switch and order of the gate edges
# ----------------------------------------------------------------------------
import numpy as np

from .waveform import WaveformError

# the flat top is read over FLAT_S before the end of an injection, the peak
# over PEAK_S around it; the end is GS rising through half its swing, the
# start GS falling through it
FLAT_S = (4e-9, 1e-9)
PEAK_S = (1e-9, 5e-9)
PAIR_S = 5e-9           # G3's edge must lie this near GS's to be its pair
LEAST_SWING_V = 0.5     # a gate that swings less never switched


def crossings(time, value, level, rising):
    """Times at which value passes level, rising or falling, by linear interpolation."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def half_swing(value):
    """Half-way level of a gate's swing, or None when it never switched."""
    low, high = float(value.min()), float(value.max())
    if high - low < LEAST_SWING_V:
        return None
    return (low + high) / 2


def injection_ends(time, gs, start, stop, rising=True):
    """Times in [start, stop] at which GS rises through half its swing and opens MS, or with
    rising false falls through it and closes MS, the starts of injections."""
    level = half_swing(gs)
    if level is None:
        return []
    return [edge for edge in crossings(time, gs, level, rising) if start <= edge <= stop]


def _span(time, value, first, last, what):
    if first < time[0] or last > time[-1]:
        raise WaveformError(f"{what} from {first * 1e9:.2f} ns to {last * 1e9:.2f} ns is outside the waveform")
    inside = (time >= first) & (time <= last)
    if inside.sum() < 2:
        raise WaveformError(f"{what} from {first * 1e9:.2f} ns to {last * 1e9:.2f} ns holds under two samples")
    return value[inside]


def kick(time, out, ends):
    """Greatest rise of OUT at an end of an injection above the flat top just before it, V."""
    if not ends:
        raise WaveformError("no end of an injection to read the kick at")
    rises = []
    for end in ends:
        flat = _span(time, out, end - FLAT_S[0], end - FLAT_S[1], "the flat top").mean()
        peak = _span(time, out, end - PEAK_S[0], end + PEAK_S[1], "the peak").max()
        rises.append(peak - flat)
    return max(rises)


def edge_gap(time, gs, g3, edges, rising=True):
    """Least time between GS and G3 passing half their swings at each of the GS edges, s. At the
    ends of injections (rising) it is G3's rise after GS's, negative when M3 turns on before MS
    is off; at the starts (rising false) GS's fall after G3's, negative when MS closes before M3
    is off."""
    what = "end" if rising else "start"
    if not edges:
        raise WaveformError(f"no {what} of an injection to read the edge gap at")
    level = half_swing(g3)
    if level is None:
        raise WaveformError("G3 never switches")
    passes = crossings(time, g3, level, rising)
    gaps = []
    for edge in edges:
        near = [one for one in passes if abs(one - edge) <= PAIR_S]
        if not near:
            raise WaveformError(f"G3 does not {'rise' if rising else 'fall'} within {PAIR_S * 1e9:g} ns of GS "
                                f"at {edge * 1e9:.2f} ns")
        paired = min(near, key=lambda one: abs(one - edge))
        gaps.append(paired - edge if rising else edge - paired)
    return min(gaps)
