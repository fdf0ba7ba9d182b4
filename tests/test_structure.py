# ----------------------------------------------------------------------------
# test_structure.py    guard ring and dummy check on synthetic layouts
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from coabias.checks.structure import StructureError, check_gds, main
from layouts import DIFF_W, FINGER, GATE_L, HEIGHT, MODELS, Sketch, check, ringed_row


def rules(violations):
    return sorted(violation.rule for violation in violations)


def only(path, rule):
    """The single violation of the cell, which must break the given rule."""
    violations = check(path)
    assert rules(violations) == [rule]
    return violations[0]


def test_clean_row_passes(tmp_path):
    path = ringed_row("DAAAD").write(tmp_path / "sketch.gds")
    assert check(path) == []


def test_ring_gap_of_one_grid_step_fails(tmp_path):
    path = ringed_row("DAAAD", gap=5).write(tmp_path / "sketch.gds")
    violations = check(path)
    assert "ring" in rules(violations)


def test_missing_right_dummy_fails(tmp_path):
    path = ringed_row("DAAAA").write(tmp_path / "sketch.gds")
    assert "right end" in only(path, "dummy").message


def test_dummy_one_pitch_in_from_the_end_fails(tmp_path):
    path = ringed_row("ADAAD").write(tmp_path / "sketch.gds")
    violation = only(path, "dummy")
    assert "left end" in violation.message
    assert violation.x == pytest.approx(0.4, abs=0.3)


@pytest.mark.parametrize("bad_first", [True, False])
def test_rows_in_both_orders(tmp_path, bad_first):
    sketch = Sketch()
    patterns = ["DAAA", "DAAD"] if bad_first else ["DAAD", "DAAA"]
    offsets = {}
    for index, pattern in enumerate(patterns):
        y = index * (HEIGHT + 6000)
        x1 = FINGER * len(pattern)
        for letter_index, letter in enumerate(pattern):
            sketch_row_finger(sketch, letter_index * FINGER, y, letter == "D")
        sketch.ring(-600, y - 1900, x1 + 200, y + HEIGHT + 600)
        offsets[pattern] = y
    path = sketch.write(tmp_path / "sketch.gds")
    assert only(path, "dummy").y == pytest.approx((offsets["DAAA"] + HEIGHT / 2) / 1000, abs=0.01)


def sketch_row_finger(sketch, x, y, dummy):
    """One finger drawn at height y, copied in from a sketch of its own."""
    shifted = Sketch()
    shifted.finger(x, dummy, ring_y=-2000)
    sketch.copy_from(shifted, y)


@pytest.mark.parametrize("inner_first", [True, False])
def test_nearest_ring_sets_the_body(tmp_path, inner_first):
    """Dummies tied to the inner ring pass, whichever ring is drawn first."""
    sketch = Sketch()
    x1 = sketch.row("DAAD")
    inner = (-600, -1900, x1 + 200, HEIGHT + 600)
    outer = (-2600, -3900, x1 + 2200, HEIGHT + 2600)
    for box in ([inner, outer] if inner_first else [outer, inner]):
        sketch.ring(*box)
    path = sketch.write(tmp_path / "sketch.gds")
    assert check(path) == []


@pytest.mark.parametrize("inner_first", [True, False])
def test_dummy_tied_to_outer_ring_only_fails(tmp_path, inner_first):
    """The inner ring carries no li, so the dummies' li crosses it to the outer ring."""
    sketch = Sketch()
    x1 = sketch.row("DAAD", ring_y=-4000)
    inner = (-600, -1900, x1 + 200, HEIGHT + 600)
    outer = (-2600, -3900, x1 + 2200, HEIGHT + 2600)
    for box in ([inner, outer] if inner_first else [outer, inner]):
        sketch.ring(*box, li=box is outer)
    path = sketch.write(tmp_path / "sketch.gds")
    violations = check(path)
    assert rules(violations) == ["dummy", "dummy"]


def test_pfet_needs_ntap_ring(tmp_path):
    sketch = Sketch()
    x1 = sketch.row("DAAD", kind="p")
    sketch.ring(-600, -1900, x1 + 200, HEIGHT + 600, tap="ptap")
    path = sketch.write(tmp_path / "sketch.gds")
    assert "ring" in rules(check(path))


@pytest.mark.parametrize("gap", [0, 5])
def test_deep_nwell_ring(tmp_path, gap):
    sketch = ringed_row("DAAD")
    x1 = FINGER * 4
    ring_box = (-2000, -3300, x1 + 1600, HEIGHT + 2000)
    sketch.box("dnwell", *ring_box)
    x0, y0, x2, y2 = ring_box
    sides = [(x0 - 400, y0 - 400, x2 + 400, y0 + 1030), (x0 - 400, y2 - 1030, x2 + 400, y2 + 400),
             (x0 - 400, y0, x0 + 1030, y2), (x2 - 1030, y0, x2 + 400, y2)]
    for index, side in enumerate(sides):
        if index == 0 and gap:
            sketch.box("nwell", side[0], side[1], 0, side[3])
            sketch.box("nwell", gap, side[1], side[2], side[3])
        else:
            sketch.box("nwell", *side)
    sketch.ring(x0 + 300, y0 + 300, x2 - 300, y2 - 300, width=410, tap="ntap")
    path = sketch.write(tmp_path / "sketch.gds")
    violations = check(path)
    assert rules(violations) == (["dnwell"] if gap else [])


def test_deep_nwell_without_ntap_ring_fails(tmp_path):
    sketch = ringed_row("DAAD")
    sketch.box("dnwell", -3000, -4300, FINGER * 4 + 2600, HEIGHT + 3000)
    sketch.box("nwell", -3400, -4700, FINGER * 4 + 3000, HEIGHT + 3400)
    path = sketch.write(tmp_path / "sketch.gds")
    assert "dnwell" in rules(check(path))


# resistor bars

def resistor_row(pattern):
    sketch = Sketch()
    for index, letter in enumerate(pattern):
        sketch.bar(index * 2000, letter == "D", ring_top=5200, ring_bottom=-2200)
    sketch.ring(-1000, -2000, len(pattern) * 2000, 5000)
    return sketch


def test_resistor_row_with_dummy_bars_passes(tmp_path):
    path = resistor_row("DAAD").write(tmp_path / "sketch.gds")
    assert check(path) == []


@pytest.mark.parametrize("pattern, side", [("AAAD", "left"), ("DAAA", "right")])
def test_resistor_row_missing_dummy_bar_fails(tmp_path, pattern, side):
    path = resistor_row(pattern).write(tmp_path / "sketch.gds")
    assert f"{side} end bar" in only(path, "dummy").message


def test_resistor_without_ring_fails(tmp_path):
    sketch = Sketch()
    for index, letter in enumerate("DAAD"):
        sketch.bar(index * 2000, letter == "D", ring_top=5200, ring_bottom=-2200)
    path = sketch.write(tmp_path / "sketch.gds")
    assert "ring" in rules(check(path))


# capacitor grids: the top and bottom rows inside one ring are dummies

def grid(patterns):
    sketch = Sketch()
    pitch = HEIGHT + 4000
    for index, pattern in enumerate(patterns):
        sketch.grid_row(pattern, index * pitch, -800)
    width = FINGER * len(patterns[0])
    sketch.ring(-600, -2600, width + 200, (len(patterns) - 1) * pitch + HEIGHT + 600)
    return sketch


def test_grid_with_dummy_edges_passes(tmp_path):
    path = grid(["DDDD", "DAAD", "DAAD", "DDDD"]).write(tmp_path / "sketch.gds")
    assert check(path) == []


@pytest.mark.parametrize("patterns, side", [
    (["DDDD", "DAAD", "DAAD", "DADD"], "top"),
    (["DADD", "DAAD", "DAAD", "DDDD"], "bottom"),
])
def test_grid_edge_row_with_active_finger_fails(tmp_path, patterns, side):
    path = grid(patterns).write(tmp_path / "sketch.gds")
    assert f"{side} edge row" in only(path, "edge").message


# inputs that cannot be checked

def test_missing_file_fails(tmp_path):
    with pytest.raises(StructureError, match="no such file"):
        check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "sketch.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream")
    with pytest.raises(StructureError):
        check(path)


def test_missing_cell_fails(tmp_path):
    path = ringed_row("DAAD").write(tmp_path / "sketch.gds")
    with pytest.raises(StructureError, match="no cell other"):
        check_gds(path, "other", path.with_suffix(".spice"))


def test_missing_layer_fails(tmp_path):
    sketch = Sketch()
    sketch.box("poly", 0, 0, 350, 2000)
    sketch.box("li", 0, 0, 350, 2000)
    path = sketch.write(tmp_path / "sketch.gds")
    with pytest.raises(StructureError, match="licon 66/44"):
        check(path)


def test_cell_without_devices_fails(tmp_path):
    sketch = Sketch()
    for layer in ("poly", "licon", "li"):
        sketch.box(layer, 0, 0, 350, 350)
    path = sketch.write(tmp_path / "sketch.gds")
    with pytest.raises(StructureError, match="no transistor gate and no resistor body"):
        check(path)


def test_command_line_exit_codes(tmp_path):
    clean = ringed_row("DAAD", name="clean").write(tmp_path / "clean.gds")
    broken = ringed_row("DAAA", name="broken").write(tmp_path / "broken.gds")
    folder = ["--schematics", str(tmp_path)]
    assert main(folder + [str(clean)]) == 0
    assert main(folder + [str(clean), str(broken)]) == 1
    assert main(folder + [str(tmp_path / "none.gds"), str(broken)]) == 2


def turned(sketch):
    """The sketch turned by a quarter, so that its gates run horizontally."""
    result = Sketch()
    result.models = list(sketch.models)
    for layer_index in sketch.layout.layer_indexes():
        info = sketch.layout.get_info(layer_index)
        target = result.layout.layer(info.layer, info.datatype)
        for shape in sketch.cell.shapes(layer_index).each():
            result.cell.shapes(target).insert(shape.box.transformed(db.Trans(db.Trans.R90)))
    return result


def test_row_turned_by_a_quarter_passes(tmp_path):
    path = turned(ringed_row("DAAAD")).write(tmp_path / "sketch.gds")
    assert check(path) == []


def test_turned_row_missing_dummy_fails(tmp_path):
    path = turned(ringed_row("DAAAA")).write(tmp_path / "sketch.gds")
    assert "top end" in only(path, "dummy").message


# threshold implant of the gates

@pytest.mark.parametrize("margin, passes", [(180, True), (175, False)])
def test_lvtn_enclosure_at_the_limit(tmp_path, margin, passes):
    path = ringed_row("DAAD", lvtn=margin).write(tmp_path / "sketch.gds")
    violations = check(path)
    if passes:
        assert violations == []
    else:
        assert rules(violations) == ["lvtn"] * 4
        assert "enclosed by LVTN by 0.175 um" in violations[0].message


def first_gate_lvtn(left, right):
    """A low-Vt row whose first gate has LVTN reaching left and right of it; the rest are clean."""
    sketch = ringed_row("DAAD", lvtn=None)
    sketch.models = [MODELS["n", True]] * len(sketch.models)
    for index in range(4):
        gate_x = index * FINGER + (DIFF_W - GATE_L) // 2
        margins = (left, right) if index == 0 else (180, 180)
        sketch.box("lvtn", gate_x - margins[0], -200, gate_x + GATE_L + margins[1], HEIGHT + 200)
    return sketch


@pytest.mark.parametrize("short_side", ["left", "right"])
def test_lvtn_short_on_one_side_reports_that_side(tmp_path, short_side):
    left, right = (60, 250) if short_side == "left" else (250, 60)
    path = first_gate_lvtn(left, right).write(tmp_path / "sketch.gds")
    violation = only(path, "lvtn")
    assert "nfet gate of 0.35 x 2.00 um is enclosed by LVTN by 0.060 um" in violation.message


def test_gate_half_under_lvtn_is_mixed(tmp_path):
    path = first_gate_lvtn(200, -GATE_L // 2).write(tmp_path / "sketch.gds")
    assert "mixes low-Vt and standard-Vt" in only(path, "lvtn").message


def test_lvt_cell_without_any_lvtn_fails(tmp_path):
    sketch = ringed_row("DAAD", lvtn=None)
    sketch.models = [MODELS["n", True]] * len(sketch.models)
    path = sketch.write(tmp_path / "sketch.gds")
    violations = check(path)
    assert rules(violations) == ["lvtn"] * 4
    assert "has no LVTN" in violations[0].message


def test_standard_vt_cell_passes_and_stray_lvtn_fails(tmp_path):
    clean = ringed_row("DAAD", lvtn=None, name="clean").write(tmp_path / "clean.gds")
    assert check(clean, "clean") == []
    stray = ringed_row("DAAD", name="stray")
    stray.models = [MODELS["n", False]] * len(stray.models)
    path = stray.write(tmp_path / "stray.gds")
    assert "no nfet of the schematic is low-Vt" in check(path, "stray")[0].message


def test_gate_of_a_type_the_schematic_lacks_fails(tmp_path):
    sketch = ringed_row("DAAD")
    sketch.models = [MODELS["p", True]] * len(sketch.models)
    path = sketch.write(tmp_path / "sketch.gds")
    assert "no nfet in the schematic" in check(path)[0].message


def test_missing_or_foreign_schematic_fails(tmp_path):
    path = ringed_row("DAAD").write(tmp_path / "sketch.gds")
    with pytest.raises(StructureError, match="no schematic"):
        check_gds(path, "sketch", tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(StructureError, match="no subcircuit sketch"):
        check_gds(path, "sketch", other)
