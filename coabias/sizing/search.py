# ----------------------------------------------------------------------------
# search.py    worst-corner picks and size searches of the sizing
# ----------------------------------------------------------------------------
import math

from .coefficients import SizingError


def worst(figures):
    """Corner with the largest figure; a missing or non-finite figure is refused."""
    if not figures:
        raise SizingError("no corner was simulated")
    for corner, value in figures.items():
        if value is None or not math.isfinite(value):
            raise SizingError(f"corner {corner} gave no figure")
    corner = max(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def smallest_passing(candidates, figures_of, limit):
    """First candidate, in the order given, whose worst figure is at most limit."""
    tried = []
    for candidate in candidates:
        figures = figures_of(candidate)
        corner, value = worst(figures)
        tried.append((candidate, corner, value))
        if value <= limit:
            return candidate, figures, tried
    last = ", ".join(f"{candidate:g}: {value:.2f} at {corner}" for candidate, corner, value in tried)
    raise SizingError(f"no candidate holds {limit:g} (tried {last})")


def least(figures):
    """Corner with the smallest figure; a missing or non-finite figure is refused."""
    if not figures:
        raise SizingError("no corner was simulated")
    for corner, value in figures.items():
        if value is None or not math.isfinite(value):
            raise SizingError(f"corner {corner} gave no figure")
    corner = min(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def first_failing(candidates, figures_of, floor):
    """First candidate whose least figure is at least floor, as a one-finger fault must be."""
    tried = []
    for candidate in candidates:
        figures = figures_of(candidate)
        corner, value = least(figures)
        tried.append((candidate, corner, value))
        if value >= floor:
            return candidate, figures, tried
    last = ", ".join(f"{candidate:g}: {value:.2f} at {corner}" for candidate, corner, value in tried)
    raise SizingError(f"no candidate reaches {floor:g} (tried {last})")


def grid_up(value, grid):
    """Value rounded up to the grid."""
    return math.ceil(value / grid - 1e-9) * grid
