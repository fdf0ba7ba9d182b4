# ----------------------------------------------------------------------------
# coefficients.py    G1 to G3 of a transfer curve and the eq. (6) amplitude
# ----------------------------------------------------------------------------
import math

import numpy as np

# Local least-squares polynomial of order 5 over +/- 30 mV of the point. The
# fit averages 31 samples of a 2 mV sweep, so the 1e-6 relative tolerance of
# the bench shows up in G3 only as a few parts in a thousand, and order 5
# keeps the fourth and fifth powers of the curve out of G1 to G3.
HALF_WINDOW_V = 0.030
ORDER         = 5
STEP_V        = 0.002
SECOND_TONE   = 0.33       # r of the reference paper, section II.B


class SizingError(ValueError):
    """An input the sizing refuses, with the reason."""


def read_curve(text, source="curve"):
    """Gate voltage and drain current columns of an ngspice wrdata file."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SizingError(f"{source} line {number} is not numeric: {line.strip()!r}") from None
        if len(values) < 2 or not all(math.isfinite(value) for value in values[:2]):
            raise SizingError(f"{source} line {number} does not hold a voltage and a current")
        rows.append(values[:2])
    if not rows:
        raise SizingError(f"{source} is empty")
    data = np.array(rows)
    voltage, current = data[:, 0], data[:, 1]
    if len(voltage) > 1 and not np.all(np.diff(voltage) > 0):
        raise SizingError(f"{source}: the gate voltage does not increase at every step")
    return voltage, current


def window_points(voltage, half=HALF_WINDOW_V):
    """Number of samples a full window holds at the sweep's step."""
    if len(voltage) < 2:
        return math.inf
    step = float(np.median(np.diff(voltage)))
    return 2 * round(half / step) + 1


def fit_at(voltage, current, point, half=HALF_WINDOW_V, order=ORDER):
    """G1, G2 and G3 at one gate voltage, eq. (4): Gn = (1/n!) d^n i / dv^n."""
    needed = max(window_points(voltage, half), order + 2)
    if len(voltage) < needed:
        raise SizingError(f"the curve has {len(voltage)} points, fewer than the {needed} "
                          f"of one differentiation window")
    if point - half < voltage[0] - 1e-9 or point + half > voltage[-1] + 1e-9:
        raise SizingError(f"{point:.3f} V lies within {half * 1000:g} mV of the end of the "
                          f"sweep ({voltage[0]:.3f} V to {voltage[-1]:.3f} V)")
    inside = np.abs(voltage - point) <= half + 1e-9
    x = (voltage[inside] - point) / half
    polynomial = np.polynomial.polynomial.polyfit(x, current[inside], order)
    # polynomial coefficient n is (1/n!) d^n i / dv^n times half^n
    return tuple(polynomial[n] / half ** n for n in (1, 2, 3))


def coefficients(voltage, current, half=HALF_WINDOW_V, order=ORDER):
    """G1 to G3 at every sample whose window lies inside the sweep."""
    rows = []
    for point in voltage:
        if point - half >= voltage[0] - 1e-9 and point + half <= voltage[-1] + 1e-9:
            rows.append((point, *fit_at(voltage, current, point, half, order)))
    if not rows:
        raise SizingError("the sweep is shorter than one differentiation window")
    return np.array(rows)


def evaluation_point(bias, tone_v):
    """Top of the gate swing under two tones of tone_v each on the bias."""
    return bias + 2 * tone_v


def eq6(g2, g3, r=SECOND_TONE):
    """B of least upper IMD3, eq. (6); only where G2 < 0 and G3 > 0."""
    if not g3 > 0:
        raise SizingError(f"G3 = {g3:.4g} is not positive, so eq. (6) has no minimum there")
    if not g2 < 0:
        raise SizingError(f"G2 = {g2:.4g} is not negative, so eq. (6) gives no lift there")
    return -(2 * g2 / (3 * g3)) * (1 + r) / (1 + 2 * r)


def clip(value, low, high):
    """Value held inside the window, and whether it had to be moved."""
    clipped = min(max(value, low), high)
    return clipped, bool(clipped != value)
