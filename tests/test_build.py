# ----------------------------------------------------------------------------
# test_build.py    bad inputs, schematic template and written GDS
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from coabias import build
from coabias.layout.mos import multi_finger, ratioed_pair

BAD_INPUTS = [
    (["mos", "--device", "nfet_01v8_lvt", "--w", "0.415", "--l", "0.35", "--nf", "8"], "finger width"),
    (["mos", "--device", "nfet_01v8_lvt", "--w", "2", "--l", "0.345", "--nf", "8"], "L = 0.345"),
    (["mos", "--device", "pfet_01v8_lvt", "--w", "2", "--l", "0.35", "--nf", "0"], "nf = 0"),
    (["pair", "--device", "nfet_01v8_lvt", "--w", "2", "--l", "0.35", "--ratio", "0"], "ratio = 0"),
    (["mos", "--device", "nokit", "--w", "2", "--l", "0.35", "--nf", "8"], "unknown device 'nokit'"),
    (["res", "--value", "570", "--mode", "parallel", "--width", "1.0", "--length", "3.6"], "not one of the kit's"),
    (["res", "--value", "100", "--mode", "series", "--width", "1.41", "--length", "3.6"], "needs zero bars"),
    (["divider", "--top", "0", "--bottom", "7", "--width", "0.69", "--length", "20"], "at least one bar"),
    (["mcap", "--device", "nokit", "--w", "5", "--l", "5", "--columns", "7", "--rows", "4"], "unknown device 'nokit'"),
    (["mcap", "--device", "nfet_01v8_lvt", "--w", "5", "--l", "5", "--columns", "7", "--rows", "0"], "rows = 0"),
]


@pytest.mark.parametrize("args, message", BAD_INPUTS)
def test_bad_input_stops_and_writes_nothing(tmp_path, capsys, args, message):
    out = tmp_path / "out"
    assert build.main(["--out", str(out)] + args) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_smallest_legal_sizes_pass():
    assert len(multi_finger("nfet_01v8_lvt", 0.42, 0.35, 1).devices) == 3
    assert len(ratioed_pair("pfet_01v8_lvt", 0.42, 0.35, 1).devices) == 4


def test_schematic_lines():
    text = build.schematic(ratioed_pair("pfet_01v8_lvt", 2.0, 0.35, 8))
    lines = text.splitlines()
    assert lines[1] == ".subckt pair_pfet_8to1_w2p00_l0p35 DA DB GA GB S B"
    devices = [line for line in lines if line.startswith("X")]
    assert devices.count("XMB1 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35") == 1
    assert sum(line.startswith("XMA") for line in devices) == 8
    assert "XMDUMMY1 B B B B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35" in devices
    assert lines[-1] == ".ends pair_pfet_8to1_w2p00_l0p35"


def test_written_gds_has_ports_on_metal(tmp_path):
    made = multi_finger("nfet_01v8_lvt", 2.0, 0.35, 8)
    build.write([made], tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{made.cell.name}.gds"))
    top = layout.cell(made.cell.name)
    assert top is not None
    met1 = db.Region(top.begin_shapes_rec(layout.layer(68, 20)))
    pins = db.Region(top.begin_shapes_rec(layout.layer(68, 16)))
    texts = {}
    for shape in top.each_shape(layout.layer(68, 5)):
        texts[shape.text.string] = shape.text.trans.disp
    assert set(texts) == {"D", "G", "S", "B"}
    for name, point in texts.items():
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & met1).is_empty(), name
        assert not (probe & pins).is_empty(), name
