# ----------------------------------------------------------------------------
# search.py    worst-corner picks and size searches of the sizing
# ----------------------------------------------------------------------------
import math

from .coefficients import SizingError


def extreme(figures, largest):
    """Corner with the largest (or smallest) figure; a missing or non-finite figure is refused."""
    if not figures:
        raise SizingError("no corner was simulated")
    for corner, value in figures.items():
        if value is None or not math.isfinite(value):
            raise SizingError(f"corner {corner} gave no figure")
    corner = (max if largest else min)(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def worst(figures):
    return extreme(figures, largest=True)


def least(figures):
    return extreme(figures, largest=False)


def first_accepted(candidates, figures_of, pick, accepts, wanted):
    """First candidate, in the order given, whose picked figure the test accepts."""
    tried = []
    for candidate in candidates:
        figures = figures_of(candidate)
        corner, value = pick(figures)
        tried.append((candidate, corner, value))
        if accepts(value):
            return candidate, figures, tried
    last = ", ".join(f"{candidate:g}: {value:.2f} at {corner}" for candidate, corner, value in tried)
    raise SizingError(f"no candidate {wanted} (tried {last})")


def smallest_passing(candidates, figures_of, limit):
    """First candidate whose worst figure is at most limit."""
    return first_accepted(candidates, figures_of, worst, lambda value: value <= limit, f"holds {limit:g}")


def first_failing(candidates, figures_of, floor):
    """First candidate whose least figure is at least floor, as a one-finger fault must be."""
    return first_accepted(candidates, figures_of, least, lambda value: value >= floor, f"reaches {floor:g}")


def grid_up(value, grid):
    """Value rounded up to the grid."""
    return math.ceil(value / grid - 1e-9) * grid
