# ----------------------------------------------------------------------------
# resistor.py    res_high_po bar arrays, single resistors and dividers
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from .geometry import Rect, bounding
from .magic import Cell
from .parts import LayoutInputError, Primitive, draw_ring, normalise, to_nm, via1_at
from .rules import rule

# bar widths the kit models, nm, with their model suffix
WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}

HEAD         = 2160    # xpc beyond the body, licon.1c + 2 li.5
BAR_GAP      = 1000    # body to body, poly.2 with room for the metal jogs
RING_CLEAR   = 1000    # resistor to the ring tap, poly.9 with margin
TRACK_GAP    = 500     # head to the first track
TRACK_HEIGHT = 400
TRACK_PITCH  = 800
TRACK_END    = 400     # track beyond its last via
JOG          = 320     # metal 1 jog, via1 landing with via.5a
MAGIC_L_ADD  = 160     # Magic reports a bar's l as its body length plus this

# hand calculation of one bar from the kit model's terms at nominal
SHEET_OHM     = 325.0  # body, ohm per square
HEAD_OHM_UM   = 345.83 # head, ohm um over (w + HEAD_WIDTH_ADD)
HEAD_WIDTH_ADD = 0.1558
BODY_L_ADD    = 0.407  # um added to the drawn body length, Magic's 0.16 and the model's 0.247


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    body: str
    model: str
    l: int
    kind: str = "res"

    @property
    def dummy(self):
        return self.a == self.b == self.body


@dataclass(frozen=True)
class Bar:
    top: str
    bottom: str
    dummy: bool = False


def check_width(w):
    if w not in WIDTHS:
        known = ", ".join(f"{width / 1000:g}" for width in sorted(WIDTHS))
        raise LayoutInputError(f"bar width {w / 1000:g} um is not one of the kit's res_high_po widths ({known} um)")


def unit_resistance(w_nm, length_nm):
    """One bar: sheet resistance times squares plus its heads, in ohm."""
    w = w_nm / 1000
    body = SHEET_OHM * (length_nm / 1000 + BODY_L_ADD) / w
    return body + HEAD_OHM_UM / (w + HEAD_WIDTH_ADD)


def bars_for(target, unit, mode):
    """Whole bars in series or in parallel nearest the target value."""
    if mode not in ("series", "parallel"):
        raise LayoutInputError(f"mode {mode!r} must be series or parallel")
    if target <= 0:
        raise LayoutInputError(f"{target:g} ohm needs zero bars")
    count = round(target / unit) if mode == "series" else round(unit / target)
    if count < 1:
        raise LayoutInputError(f"{target:g} ohm needs zero bars of {unit:.1f} ohm in {mode}")
    return count


def chain(count, first, last, prefix, start_top):
    """Bars of one series resistor from net first to net last, serpentine."""
    bars = []
    top_in = start_top
    for index in range(count):
        entry = first if index == 0 else f"{prefix}{index}"
        leave = last if index == count - 1 else f"{prefix}{index + 1}"
        bars.append(Bar(entry, leave) if top_in else Bar(leave, entry))
        top_in = not top_in
    return bars


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _draw(name, w, length, bars, ports):
    cell = Cell(name)
    pitch = w + BAR_GAP
    all_bars = [Bar("B", "B", True)] + bars + [Bar("B", "B", True)]
    heads = {}
    links = []
    c = rule("ct.1")
    for index, bar in enumerate(all_bars):
        x = index * pitch
        cell.paint("xhrpoly", Rect(x, 0, x + w, length))
        for side, y0 in (("bottom", -HEAD), ("top", length)):
            head = cell.paint("xpc", Rect(x, y0, x + w, y0 + HEAD))
            if bar.dummy:
                links.append(head)
                continue
            cx = x + w // 2
            strip = Rect(cx - c // 2, head.y0 + 200, cx + c // 2, head.y1 - 200)
            cell.paint("mcon", strip)
            pad = cell.paint("m1", strip.grow(rule("m1.4"), rule("m1.5")))
            heads[(index, side)] = (cx, pad)

    nets = {}
    for index, bar in enumerate(all_bars):
        if not bar.dummy:
            nets.setdefault(bar.top, []).append((index, "top"))
            nets.setdefault(bar.bottom, []).append((index, "bottom"))
    tracks = _assign_tracks(nets, heads)
    labels = {}
    for net, (side, row) in tracks.items():
        xs = [heads[head][0] for head in nets[net]]
        if side == "top":
            y0 = length + HEAD + TRACK_GAP + row * TRACK_PITCH
        else:
            y0 = -HEAD - TRACK_GAP - TRACK_HEIGHT - row * TRACK_PITCH
        track = cell.paint("m2", Rect(min(xs) - TRACK_END, y0, max(xs) + TRACK_END, y0 + TRACK_HEIGHT))
        labels[net] = track
        for head in nets[net]:
            cx, pad = heads[head]
            if side == "top":
                jog = Rect(cx - JOG // 2, pad.y0, cx + JOG // 2, track.y1)
            else:
                jog = Rect(cx - JOG // 2, track.y0, cx + JOG // 2, pad.y1)
            cell.paint("m1", jog)
            via1_at(cell, cx, track.cy)

    inner = bounding(rect for _, rect in cell.shapes).grow(RING_CLEAR)
    ring_sides, _ = draw_ring(cell, "psd", "psc", inner, links)
    for port in ports:
        if port == "B":
            cell.label("B", "m1", ring_sides[0])
        else:
            cell.label(port, "m2", labels[port])
    normalise(cell)
    return cell


def _assign_tracks(nets, heads):
    """A track row for each net on the side of its heads; rows are shared where tracks do not overlap."""
    rows = {"top": [], "bottom": []}
    assigned = {}
    for net in sorted(nets, key=lambda n: min(heads[h][0] for h in nets[n])):
        sides = {side for _, side in nets[net]}
        if len(sides) != 1:
            raise LayoutInputError(f"net {net} joins top and bottom heads, which one track cannot serve")
        side = sides.pop()
        xs = [heads[head][0] for head in nets[net]]
        span = (min(xs) - TRACK_END - rule("m2.2"), max(xs) + TRACK_END + rule("m2.2"))
        for row, spans in enumerate(rows[side]):
            if all(span[1] <= other[0] or other[1] <= span[0] for other in spans):
                spans.append(span)
                assigned[net] = (side, row)
                break
        else:
            rows[side].append([span])
            assigned[net] = (side, len(rows[side]) - 1)
    return assigned


def _devices(w, length, bars, names):
    model = f"res_high_po_{WIDTHS[w]}"
    devices = [Resistor(name, bar.top, bar.bottom, "B", model, length + MAGIC_L_ADD)
               for name, bar in zip(names, bars)]
    devices += [Resistor(f"RDUMMY{i}", "B", "B", "B", model, length + MAGIC_L_ADD) for i in (1, 2)]
    return devices


def _sizes(width_um, length_um):
    w, length = to_nm(width_um, "bar width"), to_nm(length_um, "bar length")
    check_width(w)
    if length < 2 * w:
        raise LayoutInputError(f"bar length {length / 1000:g} um is under twice its width")
    return w, length


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

def poly_resistor(target_ohm, width_um, length_um, mode, name=None):
    """Resistor P to N from whole bars in series or in parallel."""
    w, length = _sizes(width_um, length_um)
    count = bars_for(target_ohm, unit_resistance(w, length), mode)
    name = name or f"res_hpo_{round(target_ohm)}"
    if mode == "parallel":
        bars = [Bar("P", "N") for _ in range(count)]
    else:
        bars = chain(count, "P", "N", "n", start_top=True)
    ports = ["P", "N", "B"]
    cell = _draw(name, w, length, bars, ports)
    names = [f"R{i + 1}" for i in range(count)]
    return Primitive(cell, ports, _devices(w, length, bars, names))


def divider_order(top, bottom):
    """Bar order of a divider: the top resistor's bars at the centre of the bottom one's."""
    left = bottom // 2
    return ["bottom"] * left + ["top"] * top + ["bottom"] * (bottom - left)


def poly_divider(top, bottom, width_um, length_um, name=None):
    """Two series resistors P to M and M to N of whole bars, sharing the node M."""
    for count, what in ((top, "top"), (bottom, "bottom")):
        if not isinstance(count, int) or count < 1:
            raise LayoutInputError(f"the {what} resistor needs at least one bar, not {count!r}")
    w, length = _sizes(width_um, length_um)
    name = name or f"res_hpo_div{top}to{bottom}"
    upper = iter(chain(top, "P", "M", "u", start_top=True))
    lower = iter(chain(bottom, "M", "N", "l", start_top=False))
    bars, names = [], []
    counts = {"top": 0, "bottom": 0}
    for part in divider_order(top, bottom):
        counts[part] += 1
        bars.append(next(upper) if part == "top" else next(lower))
        names.append(f"R{part.upper()}{counts[part]}")
    ports = ["P", "M", "N", "B"]
    cell = _draw(name, w, length, bars, ports)
    return Primitive(cell, ports, _devices(w, length, bars, names))
