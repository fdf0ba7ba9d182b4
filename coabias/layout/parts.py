# ----------------------------------------------------------------------------
# parts.py    pieces shared by every primitive
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from .geometry import Rect, ring
from .magic import Cell
from .rules import GRID, rule

RING_TAP   = 410       # licon.1 + 2 licon.7
RING_METAL = 330       # li and metal 1 width of the ring


class LayoutInputError(ValueError):
    pass


def to_nm(value_um, what):
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID:
        raise LayoutInputError(f"{what} = {value_um} um is off the {GRID} nm grid")
    return nm


@dataclass
class Primitive:
    cell: Cell
    ports: list
    devices: list


def via1_at(cell, x, y):
    """One via1 centred on (x, y); Magic's via1 tile carries its via.4a surround."""
    half = rule("via.1a") // 2 + rule("via.4a")
    return cell.paint("via1", Rect(x - half, y - half, x + half, y + half))


def draw_ring(cell, tap, tap_contact, inner, links=()):
    """Closed tap ring around inner; links are li bars stretched to reach it."""
    tap_sides = ring(inner, RING_TAP)
    for side in tap_sides:
        cell.paint(tap, side)
    metal_inner = inner.grow((RING_TAP - RING_METAL) // 2)
    metal_sides = ring(metal_inner, RING_METAL)
    for side in metal_sides:
        cell.paint("li", side)
        cell.paint("m1", side)
    c = rule("licon.1")
    across = (RING_TAP - c) // 2
    end = rule("licon.7")
    for index, side in enumerate(tap_sides):
        if index < 2:
            strip = Rect(side.x0 + end, side.y0 + across, side.x1 - end, side.y1 - across)
        else:
            strip = Rect(side.x0 + across, side.y0 + end, side.x1 - across, side.y1 - end)
        cell.paint(tap_contact, strip)
        cell.paint("mcon", strip)
    for link in links:
        if link.cx < inner.cx:
            cell.paint("li", Rect(metal_inner.x0 - RING_METAL // 2, link.y0, link.x0, link.y1))
        else:
            cell.paint("li", Rect(link.x1, link.y0, metal_inner.x1 + RING_METAL // 2, link.y1))
    return metal_sides, inner.grow(RING_TAP)


# deep n-well isolation, nm
NW_GAP     = 300       # p-tap ring to the n-well ring, difftap.11 with margin
NW_INSIDE  = 1030      # nwell.5a, n-well over the deep n-well edge, inside
NW_OUTSIDE = 400       # nwell.5a, n-well beyond the deep n-well edge


def draw_isolation(cell, ptap_outer):
    """Deep n-well under the p-well, closed n-well ring with its n-tap ring on top."""
    nwell_inner = ptap_outer.grow(NW_GAP)
    dnwell = nwell_inner.grow(NW_INSIDE)
    nwell_width = NW_INSIDE + NW_OUTSIDE
    cell.paint("dnwell", dnwell)
    for side in ring(nwell_inner, nwell_width):
        cell.paint("nwell", side)
    tap_inner = nwell_inner.grow((nwell_width - RING_TAP) // 2)
    metal_sides, _ = draw_ring(cell, "nsd", "nsc", tap_inner)
    return metal_sides


def normalise(cell):
    """Move the cell so that its lower-left corner sits at the origin."""
    box = cell.bbox()
    cell.shapes = [(layer, rect.shift(-box.x0, -box.y0)) for layer, rect in cell.shapes]
    cell.labels = [type(label)(label.text, label.layer, label.rect.shift(-box.x0, -box.y0))
                   for label in cell.labels]
    return cell


