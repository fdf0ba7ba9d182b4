# ----------------------------------------------------------------------------
# test_mos.py    multi-finger MOS and ratioed pair geometry
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from coabias.layout.mos import Finger, arrange, dnw_nfet, multi_finger, pair_order, ratioed_pair

GATES = {"nfet_01v8_lvt": "nfetlvt", "pfet_01v8_lvt": "pfetlvt"}
TAPS = {"nfet_01v8_lvt": "psd", "pfet_01v8_lvt": "nsd"}


def region(cell, layer):
    shapes = db.Region()
    for rect in cell.on(layer):
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def channels(cell, device):
    return sorted(cell.on(GATES[device]), key=lambda rect: rect.x0)


def dummy_channels(made):
    """Channels whose transistor has every terminal on the body, found by position."""
    gates = channels(made.cell, made.devices[0].model)
    return gates[0], gates[-1]


# multi-finger MOS

@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("nf", [1, 2, 8])
def test_fingers_and_dummies(device, nf):
    made = multi_finger(device, 2.0, 0.35, nf)
    gates = channels(made.cell, device)
    assert len(gates) == nf + 2
    diffusion = sorted(region(made.cell, "ndiff" if device.startswith("n") else "pdiff").each(),
                       key=lambda polygon: polygon.bbox().left)
    # each dummy stands alone on the outermost islands
    assert len(diffusion) >= 3
    assert diffusion[0].bbox().contains(db.Point(gates[0].cx, gates[0].cy))
    assert diffusion[-1].bbox().contains(db.Point(gates[-1].cx, gates[-1].cy))
    for gate in gates:
        assert gate.width == 350 and gate.height == 2000
    dummies = [m for m in made.devices if m.dummy]
    assert len(dummies) == 2 and len(made.devices) == nf + 2


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_ring_is_closed_around_devices(device):
    made = multi_finger(device, 2.0, 0.35, 8)
    tap = region(made.cell, TAPS[device])
    assert tap.count() == 1
    ring = list(tap.each())[0]
    assert ring.holes() == 1
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    inside = region(made.cell, "ndiff" if device.startswith("n") else "pdiff")
    assert (inside - hole).is_empty()


def test_pfet_sits_in_nwell_around_its_ring():
    made = multi_finger("pfet_01v8_lvt", 2.0, 0.35, 8)
    well = region(made.cell, "nwell")
    assert ((region(made.cell, "nsd") + region(made.cell, "pdiff")) - well).is_empty()


@pytest.mark.parametrize("maker, args", [
    (multi_finger, ("nfet_01v8_lvt", 2.0, 0.35, 8)),
    (ratioed_pair, ("pfet_01v8_lvt", 2.0, 0.35, 8)),
])
def test_ports_sit_on_metal(maker, args):
    made = maker(*args)
    assert [label.text for label in made.cell.labels] == made.ports
    for label in made.cell.labels:
        assert label.layer in ("m1", "m2")
        assert any(rect.contains(label.rect) for rect in made.cell.on(label.layer))


# ratioed pair

def finger_sequence(made):
    """Device of each inner channel, left to right: GA is contacted above the row, GB below."""
    gates = channels(made.cell, made.devices[0].model)[1:-1]
    sequence = []
    for gate in gates:
        contacts = [pc for pc in made.cell.on("pc") if gate.x0 <= pc.x0 and pc.x1 <= gate.x1]
        assert len(contacts) == 1
        sequence.append("A" if contacts[0].y0 > gate.y1 else "B")
    return sequence


def test_pair_order_8to1():
    assert pair_order(8) == ["A"] * 4 + ["B"] + ["A"] * 4


def test_pair_order_3to1():
    assert pair_order(3) == ["A", "B", "A", "A"]


@pytest.mark.parametrize("ratio", [8, 3])
def test_pair_drawing_follows_order(ratio):
    made = ratioed_pair("nfet_01v8_lvt", 2.0, 0.35, ratio)
    assert finger_sequence(made) == pair_order(ratio)
    gates = channels(made.cell, "nfet_01v8_lvt")
    assert len(gates) == ratio + 1 + 2


def test_pair_shares_source_and_breaks_at_drain_b():
    fingers = [Finger(d, "G" + d, "D" + d, "S") for d in pair_order(8)]
    islands = arrange(fingers)
    assert [island.columns for island in islands] == [
        ["S", "DA", "S", "DA", "S", "DB"],
        ["S", "DA", "S", "DA", "S"],
    ]


def test_pair_3to1_islands():
    fingers = [Finger(d, "G" + d, "D" + d, "S") for d in pair_order(3)]
    assert [island.columns for island in arrange(fingers)] == [["S", "DA"], ["S", "DB"], ["S", "DA", "S"]]


# DNW-isolated nfet

@pytest.mark.parametrize("tied, ports, body", [(False, ["D", "G", "S", "B", "NW"], "B"),
                                               (True, ["D", "G", "S", "NW"], "D")])
def test_dnw_ports_and_body(tied, ports, body):
    made = dnw_nfet(2.0, 0.35, 8, body_to_drain=tied)
    assert made.ports == ports
    assert {device.body for device in made.devices} == {body}
    assert sum(device.dummy for device in made.devices) == 2


def test_dnw_edge_lies_under_the_nwell_ring():
    made = dnw_nfet(2.0, 0.35, 8)
    deep = region(made.cell, "dnwell")
    edge = deep.sized(5) - deep.sized(-5)
    assert (edge - region(made.cell, "nwell")).is_empty()
    # the p-tap ring sits in the isolated p-well, clear of the n-well
    assert (region(made.cell, "psd") & region(made.cell, "nwell")).is_empty()
    assert (region(made.cell, "psd") - deep).is_empty()
