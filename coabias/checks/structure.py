# ----------------------------------------------------------------------------
# structure.py    guard ring, dummy and threshold check on Magic's GDS
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from coabias.layout.rules import rule

LAYERS = {
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "nwell":   (64, 20),
    "dnwell":  (64, 18),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
}

# a cell without these cannot hold a judged device; a missing tap is a
# violation of its own, not a reason to stop
REQUIRED = ("poly", "licon", "li")

# the nwell must cover this band on both sides of the deep n-well edge
DNW_BAND = 5

TRANSISTOR_MODEL = re.compile(r"sky130_fd_pr__([np]fet)_(\w+)")


class StructureError(RuntimeError):
    """The check cannot run on this input."""


@dataclass(frozen=True)
class Violation:
    rule: str
    message: str
    x: float
    y: float

    def __str__(self):
        return f"{self.rule}: {self.message} at ({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Device:
    box: db.Box
    kind: str            # "nfet", "pfet" or "resistor"
    tap: str             # body ring it needs, "ptap" or "ntap"
    terminals: list      # (conductor, x, y) probe points
    axis: str            # "x" when its row runs along x, "y" when along y

    @property
    def noun(self):
        return "bar" if self.kind == "resistor" else "finger"

    def span(self, axis):
        """Extent of the box along one axis."""
        return (self.box.left, self.box.right) if axis == "x" else (self.box.bottom, self.box.top)


ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"{path}: not a readable GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise StructureError(f"{path}: no cell {cell_name} (top cells: {tops})")
    return layout, cell


class Structure:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.index = {}
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            found = layout.find_layer(layer, datatype)
            region = db.Region()
            if found is not None:
                self.index[name] = found
                region = db.Region(cell.begin_shapes_rec(found)).merged()
            self.regions[name] = region
        missing = [name for name in REQUIRED if self.regions[name].is_empty()]
        if missing:
            listed = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in missing)
            raise StructureError(f"cell {cell.name} has no shapes on {listed}")
        self.l2n = self._connectivity()

    def _connectivity(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        made = {}
        for name in LAYERS:
            if name in self.index:
                made[name] = l2n.make_layer(self.index[name], name)
        # a resistor body separates its two heads
        if "polyres" in made:
            made["polyc"] = made["poly"] - made["polyres"]
            l2n.register(made["polyc"], "polyc")
        else:
            made["polyc"] = made["poly"]
        if "diff" in made:
            made["sd"] = made["diff"] - made["poly"]
            l2n.register(made["sd"], "sd")
        chain = [("sd", "licon"), ("polyc", "licon"), ("tap", "licon"), ("licon", "li"),
                 ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
        for name in {name for pair in chain for name in pair} & made.keys():
            l2n.connect(made[name])
        for lower, upper in chain:
            if lower in made and upper in made:
                l2n.connect(made[lower], made[upper])
        l2n.extract_netlist()
        self.conn = made
        return l2n

    def net(self, layer, x, y):
        if layer not in self.conn:
            return None
        net = self.l2n.probe_net(self.conn[layer], db.Point(x, y))
        return None if net is None else net.cluster_id

    # ------------------------------------------------------------------
    # devices and rows
    # ------------------------------------------------------------------

    def devices(self):
        found = []
        step = max(1, round(0.01 / self.dbu))
        channels = (self.regions["poly"] & self.regions["diff"]).merged()
        source_drain = self.regions["diff"] - self.regions["poly"]
        n_diff = self.regions["diff"] & self.regions["nsdm"]
        for polygon in channels.each():
            box = polygon.bbox()
            centre = box.center()
            nfet = not (db.Region(box) & n_diff).is_empty()
            beside = db.Region(db.Box(box.left - step, centre.y - 1, box.left, centre.y + 1))
            if not (beside & source_drain).is_empty():
                sides, axis = [(box.left - step, centre.y), (box.right + step, centre.y)], "x"
            else:
                sides, axis = [(centre.x, box.bottom - step), (centre.x, box.top + step)], "y"
            terminals = [("polyc", centre.x, centre.y)] + [("sd", x, y) for x, y in sides]
            found.append(Device(box, "nfet" if nfet else "pfet", "ptap" if nfet else "ntap", terminals, axis))
        bodies = (self.regions["poly"] & self.regions["polyres"]).merged()
        for polygon in bodies.each():
            box = polygon.bbox()
            centre = box.center()
            if box.height() >= box.width():
                terminals = [("polyc", centre.x, box.top + step), ("polyc", centre.x, box.bottom - step)]
                axis = "x"
            else:
                terminals = [("polyc", box.left - step, centre.y), ("polyc", box.right + step, centre.y)]
                axis = "y"
            in_well = (db.Region(box) - self.regions["nwell"]).is_empty()
            found.append(Device(box, "resistor", "ntap" if in_well else "ptap", terminals, axis))
        return found

    @staticmethod
    def rows(devices):
        """Devices of one kind and axis that overlap across it share a row, ordered along it."""
        rows = []
        for device in sorted(devices, key=lambda item: (item.box.bottom, item.box.left)):
            across = "y" if device.axis == "x" else "x"
            low, high = device.span(across)
            for row in rows:
                if (row[0].kind, row[0].axis) == (device.kind, device.axis) and any(
                        low < other.span(across)[1] and other.span(across)[0] < high for other in row):
                    row.append(device)
                    break
            else:
                rows.append([device])
        return [sorted(row, key=lambda device: device.span(device.axis)[0]) for row in rows]

    # ------------------------------------------------------------------
    # rings
    # ------------------------------------------------------------------

    def rings(self, tap):
        """Closed rings of one tap type ("ptap" or "ntap"), innermost first."""
        implant = self.regions["psdm"] if tap == "ptap" else self.regions["nsdm"]
        taps = (self.regions["tap"] & implant).merged()
        found = []
        for polygon in taps.each():
            for hole in range(polygon.holes()):
                inside = db.Polygon(list(polygon.each_point_hole(hole)))
                found.append((inside, polygon))
        return sorted(found, key=lambda pair: pair[0].area())

    def enclosing_ring(self, box, tap):
        for inside, polygon in self.rings(tap):
            if (db.Region(box) - db.Region(inside)).is_empty():
                return polygon
        return None

    def ring_net(self, polygon):
        piece = polygon.decompose_trapezoids()[0]
        centre = piece.bbox().center()
        return self.net("tap", centre.x, centre.y)

    # ------------------------------------------------------------------
    # rules
    # ------------------------------------------------------------------

    def check(self):
        devices = self.devices()
        if not devices:
            raise StructureError(f"cell {self.cell.name} has no transistor gate and no resistor body")
        violations = []
        rows = self.rows(devices)
        for row in rows:
            violations += self.check_row(row)
        violations += self.check_edges(rows)
        violations += self.check_deep_nwell(devices)
        return violations

    def here(self, box):
        centre = box.center()
        return centre.x * self.dbu, centre.y * self.dbu

    def check_row(self, row):
        violations = []
        bare = [device for device in row if self.enclosing_ring(device.box, device.tap) is None]
        if bare:
            tap = "p-tap" if bare[0].tap == "ptap" else "n-tap"
            spread = bare[0].box + bare[-1].box
            violations.append(Violation("ring", f"{len(bare)} of {len(row)} {row[0].kind} {row[0].noun}s of the "
                                                f"row have no closed {tap} ring around them", *self.here(spread)))
        first, last = ENDS[row[0].axis]
        ends = [(first, row[0]), (last, row[-1])]
        if len(row) == 1:
            ends = [("only", row[0])]
        for side, device in ends:
            fault = self.dummy_fault(device)
            if fault:
                violations.append(Violation("dummy", f"{side} end {device.noun} of the row {fault}",
                                            *self.here(device.box)))
        return violations

    def check_edges(self, rows):
        """Where one ring holds several rows, the first and last rows are dummies throughout."""
        violations = []
        groups = {}
        for row in rows:
            ring = self.enclosing_ring(row[0].box, row[0].tap)
            if ring is not None:
                groups.setdefault((row[0].kind, row[0].axis, str(ring)), []).append(row)
        for (_, axis, _), grouped in groups.items():
            if len(grouped) < 2:
                continue
            across = "y" if axis == "x" else "x"
            grouped.sort(key=lambda row: row[0].span(across)[0])
            low, high = ENDS[across]
            for side, row in ((low, grouped[0]), (high, grouped[-1])):
                active = [device for device in row if self.dummy_fault(device)]
                if active:
                    violations.append(Violation("edge", f"{len(active)} {row[0].noun}s of the {side} edge row "
                                                        "are not dummies", *self.here(active[0].box)))
        return violations

    def dummy_fault(self, device):
        """Why the device is no dummy tied to its ring, or None when it is one."""
        ring = self.enclosing_ring(device.box, device.tap)
        if ring is None:
            return "has no ring, so its ties cannot be judged"
        body = self.ring_net(ring)
        nets = [self.net(layer, x, y) for layer, x, y in device.terminals]
        if body is None or not all(net == body for net in nets):
            return "is not a dummy: its terminals are not all on its ring"
        return None

    def check_threshold(self, flavours):
        """Every low-Vt gate lies whole inside LVTN by lvtn.4b, and each gate has the netlist's flavour."""
        limit = rule("lvtn.4b")
        lvtn = self.regions["lvtn"]
        violations = []
        for device in self.devices():
            if device.kind == "resistor":
                continue
            gate = db.Region(device.box)
            size = f"{device.kind} gate of {device.box.width() * self.dbu:.2f} x {device.box.height() * self.dbu:.2f} um"
            covered = not (gate & lvtn).is_empty()
            bare = not (gate - lvtn).is_empty()
            expected = flavours[device.kind]
            if not expected:
                violations.append(Violation("lvtn", f"{size} has no {device.kind} in the schematic to match",
                                            *self.here(device.box)))
            elif covered and bare:
                violations.append(Violation("lvtn", f"{size} mixes low-Vt and standard-Vt parts (LVTN covers "
                                                    "only part of it)", *self.here(device.box)))
            elif bare and "other" not in expected:
                violations.append(Violation("lvtn", f"{size} has no LVTN, but every {device.kind} of the "
                                                    "schematic is low-Vt", *self.here(device.box)))
            elif covered and "lvt" not in expected:
                violations.append(Violation("lvtn", f"{size} is under LVTN, but no {device.kind} of the "
                                                    "schematic is low-Vt", *self.here(device.box)))
            elif covered:
                found = self.enclosure(gate, lvtn, limit)
                if found < limit:
                    violations.append(Violation("lvtn", f"{size} is enclosed by LVTN by {found * self.dbu:.3f} um, "
                                                        f"under the {limit / 1000:g} um of lvtn.4b",
                                                *self.here(device.box)))
        return violations

    @staticmethod
    def enclosure(gate, cover, limit):
        """Largest margin, up to limit, by which cover encloses gate on every side."""
        def fits(margin):
            return (gate.sized(margin) - cover).is_empty()
        if fits(limit):
            return limit
        low, high = 0, limit
        while high - low > 1:
            middle = (low + high) // 2
            if fits(middle):
                low = middle
            else:
                high = middle
        return low

    def check_deep_nwell(self, devices):
        violations = []
        dnwell = self.regions["dnwell"]
        for polygon in dnwell.each():
            shape = db.Region(polygon)
            band = shape.sized(DNW_BAND) - shape.sized(-DNW_BAND)
            uncovered = band - self.regions["nwell"]
            if not uncovered.is_empty():
                violations.append(Violation("dnwell", "deep n-well edge is not under a closed n-well ring",
                                            *self.here(uncovered.bbox())))
            inside = [device for device in devices if (db.Region(device.box) - shape).is_empty()]
            if any(self.enclosing_ring(device.box, "ntap") is None for device in inside):
                violations.append(Violation("dnwell", "deep n-well has no closed n-tap ring around its p-well",
                                            *self.here(polygon.bbox())))
        return violations


def schematic_thresholds(path, cell_name):
    """For nfet and pfet, the set of threshold flavours the cell's netlist uses ("lvt", "other")."""
    path = Path(path)
    if not path.is_file():
        raise StructureError(f"{path}: no schematic, so the threshold of the gates cannot be judged")
    flavours = {"nfet": set(), "pfet": set()}
    inside = False
    found = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell_name:
            inside = found = True
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            for word in words[1:]:
                match = TRANSISTOR_MODEL.fullmatch(word)
                if match:
                    flavours[match.group(1)].add("lvt" if match.group(2).endswith("lvt") else "other")
    if not found:
        raise StructureError(f"{path}: no subcircuit {cell_name}")
    return flavours


def check_gds(path, cell_name, schematic):
    layout, cell = load(path, cell_name)
    structure = Structure(layout, cell)
    return structure.check() + structure.check_threshold(schematic_thresholds(schematic, cell_name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coabias.checks.structure")
    parser.add_argument("--schematics", required=True, help="folder of the cells' netlists, NAME.spice")
    parser.add_argument("gds", nargs="+", help="GDS files, each checked on the cell of its own name")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        name = Path(path).stem
        try:
            violations = check_gds(path, name, Path(args.schematics) / f"{name}.spice")
        except StructureError as error:
            print(f"{name}: cannot check: {error}")
            status = 2
            continue
        except Exception as error:  # a crash is never a pass
            print(f"{name}: cannot check: the check crashed: {type(error).__name__}: {error}")
            status = 2
            continue
        for violation in violations:
            print(f"{name}: {violation}")
        print(f"{name}: {'FAIL' if violations else 'pass'}, {len(violations)} violations")
        if violations and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
