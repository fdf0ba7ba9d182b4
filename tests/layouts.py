# ----------------------------------------------------------------------------
# layouts.py    small synthetic GDS layouts for the structural check
# ----------------------------------------------------------------------------
import klayout.db as db

from coabias.checks.structure import LAYERS, check_gds

# nm; a finger is its own diffusion island, FINGER apart
FINGER = 1200
DIFF_W = 800
GATE_L = 350
HEIGHT = 2000
LVTN_MARGIN = 180

MODELS = {
    ("n", True): "sky130_fd_pr__nfet_01v8_lvt",
    ("p", True): "sky130_fd_pr__pfet_01v8_lvt",
    ("n", False): "sky130_fd_pr__nfet_01v8",
    ("p", False): "sky130_fd_pr__pfet_01v8",
}


class Sketch:
    def __init__(self, name="sketch"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.models = []

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(x0, y0, x1, y1))

    def ring(self, x0, y0, x1, y1, width=400, tap="ptap", gap=0, li=True):
        """Tap ring with li on top; gap cuts the tap of the bottom side."""
        implant = "psdm" if tap == "ptap" else "nsdm"
        sides = [
            (x0 - width, y0 - width, x1 + width, y0),
            (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1),
            (x1, y0, x1 + width, y1),
        ]
        for index, side in enumerate(sides):
            if index == 0 and gap:
                middle = (x0 + x1) // 2
                self.box("tap", side[0], side[1], middle, side[3])
                self.box("tap", middle + gap, side[1], side[2], side[3])
            else:
                self.box("tap", *side)
            self.box(implant, *side)
            if li:
                self.box("li", *side)
        if li:
            self.box("licon", x0 - 300, y0 - 300, x0 - 130, y0 - 130)

    def finger(self, x, dummy, kind="n", ring_y=None, lvtn=LVTN_MARGIN):
        """One finger on its own island; a dummy ties poly and both sides to ring_y by li.

        lvtn is the margin of LVTN around the gate, or None for a standard-Vt finger.
        """
        implant = "nsdm" if kind == "n" else "psdm"
        self.box("diff", x, 0, x + DIFF_W, HEIGHT)
        self.box(implant, x - 125, -125, x + DIFF_W + 125, HEIGHT + 125)
        gate_x = x + (DIFF_W - GATE_L) // 2
        self.box("poly", gate_x, -600, gate_x + GATE_L, HEIGHT + 130)
        if lvtn is not None:
            self.box("lvtn", gate_x - lvtn, -lvtn, gate_x + GATE_L + lvtn, HEIGHT + lvtn)
        self.models.append(MODELS[kind, lvtn is not None])
        self.box("licon", gate_x + 90, -500, gate_x + 260, -330)
        for side in (x + 30, x + DIFF_W - 200):
            self.box("licon", side, 500, side + 170, 670)
        if dummy:
            self.box("li", x + 30, ring_y, x + 200, 800)
            self.box("li", x + DIFF_W - 200, ring_y, x + DIFF_W - 30, 800)
            self.box("li", x + 30, ring_y, x + DIFF_W - 30, -300)
        else:
            self.box("li", x + 30, 400, x + 200, 800)
            self.box("li", x + DIFF_W - 200, 400, x + DIFF_W - 30, 800)
            self.box("li", gate_x + 40, -550, gate_x + 310, -280)

    def row(self, pattern, x0=0, kind="n", ring_y=-2000, lvtn=LVTN_MARGIN):
        """Fingers from a pattern such as 'DAAD' (D dummy, A active)."""
        for index, letter in enumerate(pattern):
            self.finger(x0 + index * FINGER, letter == "D", kind, ring_y, lvtn)
        return x0 + len(pattern) * FINGER

    def copy_from(self, other, dy=0):
        """Every shape and device model of another sketch, moved up by dy."""
        for layer_index in other.layout.layer_indexes():
            info = other.layout.get_info(layer_index)
            target = self.layout.layer(info.layer, info.datatype)
            for shape in other.cell.shapes(layer_index).each():
                self.cell.shapes(target).insert(shape.box.moved(0, dy))
        self.models += other.models

    def bar(self, x, dummy, ring_top, ring_bottom):
        """A resistor bar, body 0 to 3 um; a dummy's heads run by li to the ring rows given."""
        self.box("poly", x, -1000, x + 700, 4000)
        self.box("polyres", x, 0, x + 700, 3000)
        self.models.append("sky130_fd_pr__res_high_po_0p69")
        for y0, y1 in ((-800, -200), (3200, 3800)):
            self.box("licon", x + 265, y0, x + 435, y1)
        if dummy:
            self.box("li", x + 200, ring_bottom, x + 500, -100)
            self.box("li", x + 200, 3100, x + 500, ring_top)
        else:
            self.box("li", x + 200, -900, x + 500, -100)
            self.box("li", x + 200, 3100, x + 500, 3900)

    def grid_row(self, pattern, y, rail_x0):
        """A row of fingers at height y whose dummies tie to an li rail reaching rail_x0."""
        for index, letter in enumerate(pattern):
            shifted = Sketch()
            shifted.finger(index * FINGER, letter == "D", ring_y=-2000)
            self.copy_from(shifted, y)
        self.box("li", rail_x0, y - 2100, len(pattern) * FINGER, y - 1900)

    def netlist(self):
        name = self.cell.name
        lines = [f"* {name}", f".subckt {name} A B"]
        lines += [f"X{index} A A B B {model}" for index, model in enumerate(self.models)]
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        """The GDS, and beside it the netlist of the same name that the check reads."""
        self.layout.write(str(path))
        path.with_suffix(".spice").write_text(self.netlist())
        return path


def check(path, cell="sketch"):
    return check_gds(path, cell, path.with_suffix(".spice"))


def ringed_row(pattern, gap=0, name="sketch", lvtn=LVTN_MARGIN):
    sketch = Sketch(name)
    x1 = sketch.row(pattern, lvtn=lvtn)
    sketch.ring(-600, -1900, x1 + 200, HEIGHT + 600, gap=gap)
    return sketch
