# ----------------------------------------------------------------------------
# spread.py    extremes, three-sigma and margins of quiescent runs
# ----------------------------------------------------------------------------
import math
import statistics
from dataclasses import dataclass

from coabias.sim.ngspice import SimulationError, figure_lists

DC_FIGURES = ("vq_v", "iq_ua", "vqbuf_offset_mv")


class SpreadError(ValueError):
    """Figures that cannot give a spread."""


def dc_figures(text):
    """The one value of each dc figure in an ngspice log; a missing, repeated or garbled one fails."""
    try:
        printed = figure_lists(text)
    except SimulationError as error:
        raise SpreadError(str(error)) from None
    figures = {}
    for name in DC_FIGURES:
        values = printed.get(name, [])
        if len(values) != 1:
            raise SpreadError(f"the dc log holds {len(values)} values of {name}, not one")
        if not math.isfinite(values[0]):
            raise SpreadError(f"{name} is {values[0]}")
        figures[name] = values[0]
    return figures


def _checked(points):
    points = list(points)
    if not points:
        raise SpreadError("no points")
    for label, value in points:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpreadError(f"{label}: {value!r} is not a number")
    return points


def lowest(points):
    """The (label, value) pair of least value; the first of equal ones."""
    return min(_checked(points), key=lambda point: point[1])


def highest(points):
    """The (label, value) pair of greatest value; the first of equal ones."""
    return max(_checked(points), key=lambda point: point[1])


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def three_sigma(values):
    """Mean and sample sigma (n - 1) of at least two finite values."""
    values = [value for _, value in _checked((index, value) for index, value in enumerate(values))]
    if len(values) < 2:
        raise SpreadError(f"{len(values)} value(s) give no sigma")
    return Spread(len(values), statistics.fmean(values), statistics.stdev(values))


def margins(low_spread, high_spread, window):
    """Distance of mean - 3 sigma at the lowest point above the window's floor, and of mean +
    3 sigma at the highest point under its ceiling; negative when outside."""
    floor, ceiling = window
    if not floor < ceiling:
        raise SpreadError(f"window {window} is empty")
    return low_spread.low - floor, ceiling - high_spread.high


def inside(value, low=None, high=None):
    """True when value holds both bounds that are given."""
    if not math.isfinite(value):
        raise SpreadError(f"{value!r} is not a number")
    return (low is None or value >= low) and (high is None or value <= high)
