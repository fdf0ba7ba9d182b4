# ----------------------------------------------------------------------------
# mos.py    multi-finger MOS and ratioed interdigitated pair
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from .geometry import Rect, bounding
from .magic import Cell
from .parts import LayoutInputError, Primitive, draw_isolation, draw_ring, normalise, to_nm, via1_at
from .rules import rule


@dataclass(frozen=True)
class DeviceKind:
    model: str
    gate: str
    diff: str
    diff_contact: str
    tap: str
    tap_contact: str
    well: str | None


DEVICES = {
    "nfet_01v8_lvt": DeviceKind("nfet_01v8_lvt", "nfetlvt", "ndiff", "ndc", "psd", "psc", None),
    "pfet_01v8_lvt": DeviceKind("pfet_01v8_lvt", "pfetlvt", "pdiff", "pdc", "nsd", "nsc", "nwell"),
}

MIN_LENGTH = 350           # project minimum, architecture section 2


def device_kind(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise LayoutInputError(f"unknown device {name!r}; the primitives draw {known}")
    return DEVICES[name]


def check_size(w, l, nf):
    if w < rule("difftap.2"):
        raise LayoutInputError(
            f"finger width {w / 1000:g} um is under the {rule('difftap.2') / 1000:g} um minimum (difftap.2)")
    if l < MIN_LENGTH:
        raise LayoutInputError(f"L = {l / 1000:g} um is under the project minimum of {MIN_LENGTH / 1000:g} um")
    if not isinstance(nf, int) or nf < 1:
        raise LayoutInputError(f"nf = {nf!r} must be a whole number of at least 1")


# ----------------------------------------------------------------------------
# Fingers and their diffusion islands
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    drain: str
    source: str


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: int
    l: int
    kind: str = "mos"

    @property
    def dummy(self):
        return len({self.drain, self.gate, self.source, self.body}) == 1


@dataclass
class Island:
    columns: list
    fingers: list = field(default_factory=list)


def arrange(fingers):
    """Chain fingers into islands, sharing a column where the nets agree."""
    islands = []
    for finger in fingers:
        current = islands[-1] if islands else None
        if current and current.columns[-1] == finger.source:
            current.columns.append(finger.drain)
        elif current and current.columns[-1] == finger.drain:
            current.columns.append(finger.source)
        else:
            current = Island(columns=[finger.source, finger.drain])
            islands.append(current)
        current.fingers.append(finger)
    return islands


def pair_order(ratio):
    """Finger order of an N:1 pair, with the single B finger at the centre."""
    left = ratio // 2
    return ["A"] * left + ["B"] + ["A"] * (ratio - left)


# ----------------------------------------------------------------------------
# Row drawing
# ----------------------------------------------------------------------------

# vertical plan, nm from the bottom of the diffusion (w is its top)
CONTACT_IN    = 60         # licon.5c, across the row ends of a contact column
LI_OUT        = 20         # li column beyond the diffusion (li.5 past the contact)
STRAP_GAP     = 340        # diffusion top to gate strap, poly.8 + poly.2 over a bottom-contacted gate
STRAP_HEIGHT  = 330        # licon.1 + 2 licon.8a
PAD           = 290        # metal 1 pad around one mcon
BAR           = 400        # metal bar height
BOTTOM_CONTACT = (-440, -270)   # poly contact of a gate taken out below the row
RING_SPACE    = 400        # content to the inside of the ring


class RowDrawer:
    def __init__(self, cell, kind, w, l, body):
        self.cell = cell
        self.kind = kind
        self.w = w
        self.l = l
        self.body = body
        self.columns = []          # (x centre, net, island index)
        self.gates = []            # (Rect of channel, Finger or None for a dummy)
        self.islands = []          # diffusion Rects

    @property
    def pitch(self):
        return rule("licon.1") + 2 * rule("licon.11") + self.l

    def island(self, x0, island):
        c = rule("licon.1")
        enclose = rule("licon.5a")
        ncol = len(island.columns)
        width = 2 * enclose + ncol * c + (ncol - 1) * (self.l + 2 * rule("licon.11"))
        diff = Rect(x0, 0, x0 + width, self.w)
        self.cell.paint(self.kind.diff, diff)
        index = len(self.islands)
        self.islands.append(diff)
        x = x0 + enclose
        for position, net in enumerate(island.columns):
            self.columns.append((x + c // 2, net, index))
            if position < len(island.fingers):
                gx = x + c + rule("licon.11")
                self.gates.append((Rect(gx, 0, gx + self.l, self.w), island.fingers[position]))
                x = gx + self.l + rule("licon.11")
        return diff.x1

    def contacts(self):
        c = rule("licon.1")
        for cx, net, _ in self.columns:
            strip = Rect(cx - c // 2, CONTACT_IN, cx + c // 2, self.w - CONTACT_IN)
            self.cell.paint(self.kind.diff_contact, strip)
            self.cell.paint("li", Rect(strip.x0, -LI_OUT, strip.x1, self.w + LI_OUT))
            self.cell.paint("mcon", strip)

    def m1_column(self, cx, y0, y1):
        half = rule("ct.1") // 2 + rule("m1.4")
        return self.cell.paint("m1", Rect(cx - half, y0, cx + half, y1))

    def gate_poly(self, channel, y0, y1):
        self.cell.paint("poly", Rect(channel.x0, y0, channel.x1, y1))

    def channels(self):
        for channel, _ in self.gates:
            self.cell.paint(self.kind.gate, channel)

    def strap(self, net, pad_nets):
        """Gate strap above the row for every finger of net, with pads over pad_nets columns."""
        channels = [channel for channel, finger in self.gates if finger and finger.gate == net]
        pads = []
        for cx, col_net, _ in self.columns:
            if col_net in pad_nets and any(abs(cx - ch.cx) <= self.pitch for ch in channels):
                pads.append(cx)
        y0 = self.w + STRAP_GAP
        y1 = y0 + STRAP_HEIGHT
        half_pad = PAD // 2
        x0 = min([ch.x0 for ch in channels] + [cx - half_pad for cx in pads])
        x1 = max([ch.x1 for ch in channels] + [cx + half_pad for cx in pads])
        self.cell.paint("poly", Rect(x0, y0, x1, y1))
        self.cell.paint("li", Rect(x0, y0, x1, y1))
        c = rule("licon.1")
        inset = rule("licon.8a")
        for channel in channels:
            self.gate_poly(channel, -rule("poly.8"), y0)
            self.cell.paint("pc", Rect(channel.cx - c // 2, y0 + inset, channel.cx + c // 2, y1 - inset))
        pad_rects = []
        mid = (y0 + y1) // 2
        for cx in pads:
            self.cell.paint("mcon", Rect(cx - c // 2, mid - c // 2, cx + c // 2, mid + c // 2))
            pad_rects.append(self.cell.paint("m1", Rect(cx - half_pad, mid - half_pad, cx + half_pad, mid + half_pad)))
        return pad_rects

    def bottom_gate(self, channel, pad_top):
        """Gate taken out below the row through li, under any metal 1 above the pad."""
        c = rule("licon.1")
        y0, y1 = BOTTOM_CONTACT
        inset = rule("licon.8a")
        self.gate_poly(channel, y0 - inset, self.w + rule("poly.8"))
        self.cell.paint("pc", Rect(channel.cx - c // 2, y0, channel.cx + c // 2, y1))
        pad = Rect(channel.cx - PAD // 2, pad_top - PAD, channel.cx + PAD // 2, pad_top)
        self.cell.paint("li", Rect(channel.cx - c // 2, pad.y0, channel.cx + c // 2, y1 + rule("li.5")))
        self.cell.paint("mcon", pad.grow(-(PAD - c) // 2))
        return self.cell.paint("m1", pad)

    def dummy(self, x0):
        """Dummy finger on its own island, every terminal on the body."""
        c = rule("licon.1")
        enclose = rule("licon.5a")
        width = 2 * enclose + 2 * c + self.l + 2 * rule("licon.11")
        diff = Rect(x0, 0, x0 + width, self.w)
        self.cell.paint(self.kind.diff, diff)
        gx = x0 + enclose + c + rule("licon.11")
        channel = Rect(gx, 0, gx + self.l, self.w)
        y0, y1 = BOTTOM_CONTACT
        inset = rule("licon.8a")
        self.gate_poly(channel, y0 - inset, self.w + rule("poly.8"))
        self.cell.paint(self.kind.gate, channel)
        self.cell.paint("pc", Rect(channel.cx - c // 2, y0, channel.cx + c // 2, y1))
        bar = Rect(x0 + enclose, y0 - inset, diff.x1 - enclose, y1 + inset)
        for cx in (x0 + enclose + c // 2, diff.x1 - enclose - c // 2):
            strip = Rect(cx - c // 2, CONTACT_IN, cx + c // 2, self.w - CONTACT_IN)
            self.cell.paint(self.kind.diff_contact, strip)
            self.cell.paint("li", Rect(strip.x0, bar.y0, strip.x1, self.w + LI_OUT))
        self.cell.paint("li", bar)
        return diff, bar


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

def _draw_row(name, kind, w, l, fingers, body):
    cell = Cell(name)
    drawer = RowDrawer(cell, kind, w, l, body)
    space = rule("difftap.3")

    left_diff, left_bar = drawer.dummy(0)
    x = left_diff.x1 + space
    for island in arrange(fingers):
        x = drawer.island(x, island) + space
    right_diff, right_bar = drawer.dummy(x)
    drawer.contacts()
    return cell, drawer, (left_bar, right_bar)


def _mos_row(name, kind, w, l, nf):
    fingers = [Finger("M", "G", "D", "S") for _ in range(nf)]
    cell, drawer, links = _draw_row(name, kind, w, l, fingers, "B")
    pads = drawer.strap("G", {"S"})
    drawer.channels()

    top_bar_y0 = w + STRAP_GAP + STRAP_HEIGHT // 2 + PAD // 2 + rule("m1.2")
    s_bar, d_bar = _bars(cell, drawer, "S", "D", top_bar_y0)
    inner = bounding(rect for _, rect in cell.shapes).grow(RING_SPACE)
    ring_sides, ring_outer = draw_ring(cell, kind.tap, kind.tap_contact, inner, links)
    if kind.well:
        cell.paint(kind.well, ring_outer.grow(rule("difftap.10")))
    return cell, pads, d_bar, s_bar, ring_sides, ring_outer


def multi_finger(device, w_um, l_um, nf, name=None):
    kind = device_kind(device)
    w, l = to_nm(w_um, "w"), to_nm(l_um, "L")
    check_size(w, l, nf)
    name = name or f"mos_{device.split('_')[0]}_w{_tag(w)}_l{_tag(l)}_nf{nf}"

    cell, pads, d_bar, s_bar, ring_sides, _ = _mos_row(name, kind, w, l, nf)
    cell.label("D", "m1", d_bar)
    cell.label("G", "m1", pads[len(pads) // 2])
    cell.label("S", "m1", s_bar)
    cell.label("B", "m1", ring_sides[0])
    normalise(cell)

    devices = [Transistor(f"M{i + 1}", "D", "G", "S", "B", kind.model, w, l) for i in range(nf)]
    devices += _dummies(kind, w, l)
    return Primitive(cell, ["D", "G", "S", "B"], devices)


def dnw_nfet(w_um, l_um, nf, body_to_drain=False, name=None):
    """nfet_01v8_lvt in an isolated p-well; the n-well ring is its own port NW."""
    kind = DEVICES["nfet_01v8_lvt"]
    w, l = to_nm(w_um, "w"), to_nm(l_um, "L")
    check_size(w, l, nf)
    name = name or f"dnw_nfet_w{_tag(w)}_l{_tag(l)}_nf{nf}" + ("_bd" if body_to_drain else "")

    cell, pads, d_bar, s_bar, ring_sides, ring_outer = _mos_row(name, kind, w, l, nf)
    nw_sides = draw_isolation(cell, ring_outer)
    body = "B"
    if body_to_drain:
        # drain bar strapped up into the p-tap ring
        cell.paint("m1", Rect(d_bar.x0, d_bar.y1, d_bar.x1, ring_sides[1].y1))
        body = "D"
    cell.label("D", "m1", d_bar)
    cell.label("G", "m1", pads[len(pads) // 2])
    cell.label("S", "m1", s_bar)
    if not body_to_drain:
        cell.label("B", "m1", ring_sides[0])
    cell.label("NW", "m1", nw_sides[0])
    normalise(cell)

    devices = [Transistor(f"M{i + 1}", "D", "G", "S", body, kind.model, w, l) for i in range(nf)]
    devices += [Transistor(f"MDUMMY{i}", body, body, body, body, kind.model, w, l) for i in (1, 2)]
    return Primitive(cell, [label.text for label in cell.labels], devices)


def ratioed_pair(device, w_um, l_um, ratio, name=None):
    kind = device_kind(device)
    w, l = to_nm(w_um, "w"), to_nm(l_um, "L")
    if not isinstance(ratio, int) or ratio < 1:
        raise LayoutInputError(f"ratio = {ratio!r} must be a whole number of at least 1")
    check_size(w, l, ratio)
    name = name or f"pair_{device.split('_')[0]}_{ratio}to1_w{_tag(w)}_l{_tag(l)}"

    order = pair_order(ratio)
    fingers = [Finger(d, "G" + d, "D" + d, "S") for d in order]
    cell, drawer, links = _draw_row(name, kind, w, l, fingers, "B")
    ga_pads = drawer.strap("GA", {"S"})

    # GB leaves below the row, in li under the source bar
    source_bar_y0 = -rule("m1.2") - BAR
    gb_channel = next(ch for ch, finger in drawer.gates if finger and finger.gate == "GB")
    gb_pad = drawer.bottom_gate(gb_channel, source_bar_y0 - rule("m1.2"))
    drawer.channels()

    top_y0 = w + STRAP_GAP + STRAP_HEIGHT // 2 + PAD // 2 + rule("m1.2")
    s_bar = _source_bar(cell, drawer, "S")
    da_bar, db_pad = _pair_drains(cell, drawer, top_y0)
    inner = bounding(rect for _, rect in cell.shapes).grow(RING_SPACE)
    ring_sides, ring_outer = draw_ring(cell, kind.tap, kind.tap_contact, inner, links)
    if kind.well:
        cell.paint(kind.well, ring_outer.grow(rule("difftap.10")))

    cell.label("DA", "m2", da_bar)
    cell.label("DB", "m1", db_pad)
    cell.label("GA", "m1", ga_pads[len(ga_pads) // 2])
    cell.label("GB", "m1", gb_pad)
    cell.label("S", "m1", s_bar)
    cell.label("B", "m1", ring_sides[0])
    normalise(cell)

    devices = []
    counts = {"A": 0, "B": 0}
    for finger in fingers:
        counts[finger.device] += 1
        devices.append(Transistor(f"M{finger.device}{counts[finger.device]}", finger.drain,
                                      finger.gate, "S", "B", kind.model, w, l))
    devices += _dummies(kind, w, l)
    return Primitive(cell, ["DA", "DB", "GA", "GB", "S", "B"], devices)


def _dummies(kind, w, l):
    return [Transistor(f"MDUMMY{i}", "B", "B", "B", "B", kind.model, w, l) for i in (1, 2)]


def _source_bar(cell, drawer, net):
    columns = [cx for cx, col_net, _ in drawer.columns if col_net == net]
    half = rule("ct.1") // 2 + rule("m1.4")
    y1 = -rule("m1.2")
    bar = Rect(min(columns) - half, y1 - BAR, max(columns) + half, y1)
    for cx in columns:
        drawer.m1_column(cx, bar.y0, drawer.w)
    return cell.paint("m1", bar)


def _bars(cell, drawer, source, drain, top_y0):
    s_bar = _source_bar(cell, drawer, source)
    columns = [cx for cx, net, _ in drawer.columns if net == drain]
    half = rule("ct.1") // 2 + rule("m1.4")
    for cx in columns:
        drawer.m1_column(cx, 0, top_y0)
    d_bar = cell.paint("m1", Rect(min(columns) - half, top_y0, max(columns) + half, top_y0 + BAR))
    return s_bar, d_bar


def _pair_drains(cell, drawer, top_y0):
    landing_half = rule("via.1a") // 2 + rule("via.5a")
    da = [cx for cx, net, _ in drawer.columns if net == "DA"]
    db = [cx for cx, net, _ in drawer.columns if net == "DB"]
    for cx in da:
        drawer.m1_column(cx, 0, top_y0)
        landing = cell.paint("m1", Rect(cx - landing_half, top_y0, cx + landing_half, top_y0 + BAR))
        via1_at(cell, cx, landing.cy)
    bar = cell.paint("m2", Rect(min(da) - landing_half, top_y0, max(da) + landing_half, top_y0 + BAR))
    db_top = top_y0 + BAR + rule("m1.2") + PAD
    for cx in db:
        drawer.m1_column(cx, 0, db_top)
    pad = cell.paint("m1", Rect(db[0] - PAD // 2, db_top - PAD, db[0] + PAD // 2, db_top))
    return bar, pad


def _tag(nm):
    return f"{nm // 1000}p{nm % 1000 // 10:02d}"
