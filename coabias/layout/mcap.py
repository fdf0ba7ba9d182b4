# ----------------------------------------------------------------------------
# mcap.py    MOS capacitor arrays with dummy edges
# ----------------------------------------------------------------------------
from .geometry import Rect, bounding
from .magic import Cell
from .mos import (BOTTOM_CONTACT, RING_SPACE, STRAP_GAP, STRAP_HEIGHT, Finger, Island, RowDrawer, Transistor,
                  check_size, device_kind)
from .parts import LayoutInputError, Primitive, draw_ring, normalise, to_nm, via1_at
from .rules import rule

ROW_SPACE = 2100       # row pitch beyond w: strap, tap strip, bar and bottom contacts of two rows
TAP_STRIP = (-1100, -690)   # tap under each row, keeps every diffusion within LU.2's 15 um
SPINE     = 600        # metal 2 spine joining the top plates of the rows
SPINE_EVERY = 4        # one spine for this many fingers

# hand calculation of one unit from the kit model's oxide and overlap terms
EPSILON_OX  = 3.9 * 8.854e-12       # F/m
TOX         = 4.148e-9              # m, nfet_01v8_lvt and pfet_01v8_lvt
OVERLAP_F_M = 2.39e-10              # cgso and cgdo, F per m of width


def unit_capacitance(w_nm, l_nm):
    """Oxide capacitance over the gate area plus both overlap edges, in F."""
    w, l = w_nm * 1e-9, l_nm * 1e-9
    return EPSILON_OX / TOX * w * l + 2 * OVERLAP_F_M * w


def _row(kind, w, l, columns, active):
    """One row in a scratch cell: dummies at both ends, or every finger a dummy."""
    scratch = Cell("row")
    drawer = RowDrawer(scratch, kind, w, l, "B")
    gates = ["B"] + ["A" if active else "B"] * columns + ["B"]
    fingers = [Finger("C", gate, "B", "B") for gate in gates]
    drawer.island(0, Island(columns=["B"] * (len(fingers) + 1), fingers=fingers))
    drawer.contacts()

    c = rule("licon.1")
    inset = rule("licon.8a")
    y0, y1 = BOTTOM_CONTACT
    tie_y0, tie_y1 = y0 - inset, y1 + inset
    top_bar = None
    for channel, finger in drawer.gates:
        if finger.gate == "A":
            continue
        drawer.gate_poly(channel, y0 - inset, w + rule("poly.8"))
        scratch.paint("pc", Rect(channel.cx - c // 2, y0, channel.cx + c // 2, y1))
        left = channel.x0 - rule("licon.11") - c
        right = channel.x1 + rule("licon.11") + c
        scratch.paint("li", Rect(left, tie_y0, right, tie_y1))
        for x in (left, right - c):
            scratch.paint("li", Rect(x, tie_y0, x + c, 0))
    if active:
        channels = [channel for channel, finger in drawer.gates if finger.gate == "A"]
        strap_y0 = w + STRAP_GAP
        strap = Rect(channels[0].x0, strap_y0, channels[-1].x1, strap_y0 + STRAP_HEIGHT)
        scratch.paint("poly", strap)
        scratch.paint("li", strap)
        for channel in channels:
            drawer.gate_poly(channel, -rule("poly.8"), strap.y0)
            scratch.paint("pc", Rect(channel.cx - c // 2, strap.y0 + inset, channel.cx + c // 2, strap.y1 - inset))
        mcon = Rect(strap.x0 + 100, strap.cy - c // 2, strap.x1 - 100, strap.cy + c // 2)
        scratch.paint("mcon", mcon)
        top_bar = scratch.paint("m1", Rect(strap.x0, strap.y0, strap.x1, strap.y1))
    drawer.channels()

    half = c // 2 + rule("m1.4")
    row_x1 = drawer.islands[0].x1
    tap = scratch.paint(kind.tap, Rect(0, TAP_STRIP[0], row_x1, TAP_STRIP[1]))
    across = (tap.height - c) // 2
    strip = Rect(tap.x0 + rule("licon.7"), tap.y0 + across, tap.x1 - rule("licon.7"), tap.y1 - across)
    scratch.paint(kind.tap_contact, strip)
    scratch.paint("li", strip.grow(0, rule("li.5")))
    scratch.paint("mcon", strip)
    bar = Rect(0, TAP_STRIP[0], row_x1, -rule("m1.2"))
    for cx, _, _ in drawer.columns:
        drawer.m1_column(cx, bar.y0, w)
    scratch.paint("m1", Rect(bar.x0 - half, bar.y0, bar.x1 + half, bar.y1))
    spines = [channel.cx // 5 * 5 for index, (channel, finger) in enumerate(drawer.gates)
              if finger.gate == "A" and (index - 1) % SPINE_EVERY == SPINE_EVERY // 2]
    return scratch, top_bar, bar, spines


def mos_capacitor(device, w_um, l_um, columns, rows, name=None):
    """columns x rows units, gate plate A against source, drain and body, plate B."""
    kind = device_kind(device)
    w, l = to_nm(w_um, "w"), to_nm(l_um, "L")
    check_size(w, l, columns)
    if not isinstance(rows, int) or rows < 1:
        raise LayoutInputError(f"rows = {rows!r} must be a whole number of at least 1")
    name = name or f"mcap_{device.split('_')[0]}_{columns}x{rows}"

    cell = Cell(name)
    pitch = w + ROW_SPACE
    top_bars, plate_bars, spines = [], [], []
    for index in range(rows + 2):
        active = 0 < index <= rows
        scratch, top_bar, bar, row_spines = _row(kind, w, l, columns, active)
        offset = index * pitch
        cell.shapes += [(layer, rect.shift(0, offset)) for layer, rect in scratch.shapes]
        plate_bars.append(bar.shift(0, offset))
        if top_bar:
            top_bars.append(top_bar.shift(0, offset))
            spines = row_spines

    spine_rects = []
    for x in spines or [top_bars[0].cx // 5 * 5]:
        spine = cell.paint("m2", Rect(x - SPINE // 2, top_bars[0].y0, x + SPINE // 2, top_bars[-1].y1))
        spine_rects.append(spine)
        for bar in top_bars:
            via1_at(cell, x, bar.cy)

    inner = bounding(rect for _, rect in cell.shapes).grow(RING_SPACE)
    ring_sides, ring_outer = draw_ring(cell, kind.tap, kind.tap_contact, inner)
    left, right = ring_sides[2], ring_sides[3]
    for bar in plate_bars:
        cell.paint("m1", Rect(left.x0, bar.y0, right.x1, bar.y1))
    if kind.well:
        cell.paint(kind.well, ring_outer.grow(rule("difftap.10")))

    cell.label("A", "m2", spine_rects[len(spine_rects) // 2])
    cell.label("B", "m1", ring_sides[0])
    normalise(cell)

    devices = []
    for row in range(rows + 2):
        active = 0 < row <= rows
        for position in range(columns + 2):
            gate = "A" if active and 0 < position <= columns else "B"
            label = "C" if gate == "A" else "CDUMMY"
            devices.append(Transistor(f"{label}{row}_{position}", "B", gate, "B", "B", kind.model, w, l))
    return Primitive(cell, ["A", "B"], devices)

