# ----------------------------------------------------------------------------
# test_command.py    loop cuts, crossed headers and the command benches
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from coabias.sim import crossing, loop
from coabias.sim.command import BenchError, crossed_header
from coabias.sim.netlist import NetlistError, add_ports, break_gates
from coabias.sim.ngspice import Corner, figure_lists, model_header, run

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8_lvt"

CELL = f""".subckt cell VDD VSS OUT
XM1 OUT pc VSS VSS {NFET} w=1 l=1
XM2 pc pc VSS VSS {NFET} w=1 l=1
XM3 VDD pc OUT VSS {NFET} w=1 l=1
XR1 VDD pc VSS sky130_fd_pr__res_high_po_0p69 l=10
.ends cell
"""


# ----------------------------------------------------------------------------
# loop cut
# ----------------------------------------------------------------------------

def test_cut_moves_gates_and_keeps_drains():
    text, moved = break_gates(CELL, "cell", "pc", "pc_load")
    lines = text.splitlines()
    assert moved == 3
    assert lines[0] == ".subckt cell VDD VSS OUT pc_load pc"
    assert lines[1].split()[2] == "pc_load"
    assert lines[2].split()[1:3] == ["pc", "pc_load"]
    assert lines[3].split()[1:3] == ["VDD", "pc_load"]
    assert lines[4].split()[1:3] == ["VDD", "pc"]


def test_cut_brings_out_probe_ports_after_a_continued_header():
    text, _ = break_gates(CELL.replace(".subckt cell VDD VSS OUT", ".subckt cell VDD VSS\n+ OUT"), "cell", "pc",
                          "pc_load", ports=("OUT",))
    assert text.splitlines()[:2] == [".subckt cell VDD VSS", "+ OUT pc_load pc OUT"]


@pytest.mark.parametrize("cell, net, ports, message", [
    ("other", "pc", (), "no .subckt other"),
    ("cell", "nothing", (), "no MOS gate on net nothing"),
    ("cell", "pc", ("X",), "net X is not in cell"),
])
def test_cut_refuses_what_it_cannot_do(cell, net, ports, message):
    with pytest.raises(NetlistError, match=message):
        break_gates(CELL, cell, net, "load", ports=ports)


def test_cut_refuses_a_cell_without_its_end():
    with pytest.raises(NetlistError, match="no .ends"):
        break_gates(CELL.replace(".ends cell", ""), "cell", "pc", "load")


# ----------------------------------------------------------------------------
# crossed header
# ----------------------------------------------------------------------------

def test_header_crossed_to_res_high_keeps_the_process():
    header = model_header(Corner("ff", 1.95, 125, "low", "low"))
    crossed = crossed_header(header, "high")
    assert crossed == model_header(Corner("ff", 1.95, 125, "high", "high"))


def test_header_crossed_from_nominal():
    crossed = crossed_header(model_header(Corner()), "low")
    assert crossed == model_header(Corner(res="low", cap="low"))


@pytest.mark.parametrize("spread", ["high", "nom"])
def test_header_already_at_the_spread_is_no_crossing(spread):
    header = model_header(Corner("ss", 1.35, 125, spread, spread))
    with pytest.raises(BenchError, match="no crossing"):
        crossed_header(header, spread)


def test_header_without_a_res_include_fails():
    header = "\n".join(line for line in model_header(Corner("ff")).splitlines() if "parameters_res" not in line)
    with pytest.raises(BenchError, match="0 res includes"):
        crossed_header(header, "high")


def test_header_with_two_cap_includes_fails():
    header = model_header(Corner("ff"))
    header += next(line for line in header.splitlines() if "parameters_cap" in line) + "\n"
    with pytest.raises(BenchError, match="2 cap includes"):
        crossed_header(header, "high")


def test_unknown_spread_fails():
    with pytest.raises(BenchError, match="not one of"):
        crossed_header(model_header(Corner()), "typical")


# ----------------------------------------------------------------------------
# the commands on stand-ins, with the environment sign-off would set
# ----------------------------------------------------------------------------

def signoff_folder(monkeypatch, folder, corner, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(model_header(corner))
    (folder / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))


def test_crossing_runs_the_bench_at_the_other_poly(monkeypatch, tmp_path, capsys):
    # OUT of the stand-in is VDD divided by a res_high_po bar over an ideal resistor,
    # so it falls as the poly sheet rises
    netlist = (CASES / "standin_poly.sp").read_text()
    signoff_folder(monkeypatch, tmp_path / "crossing", Corner("ff", 1.5, 27, "low", "low"), netlist)
    assert crossing.main(["dc", "high"]) == 0
    crossed = figure_lists(capsys.readouterr().out)["vq_v"][0]

    from coabias.blocks import classd_bias
    from coabias.sim.deck import standalone
    values = {}
    for spread in ("low", "high"):
        folder = tmp_path / spread
        run(standalone(classd_bias.bench("dc"), Corner("ff", 1.5, 27, spread, spread), netlist), folder)
        values[spread] = figure_lists((folder / "run.log").read_text())["vq_v"][0]
    assert values["high"] < values["low"] - 0.01
    assert crossed == pytest.approx(values["high"], abs=1e-5)


def test_crossing_takes_its_figures_from_the_post_script(monkeypatch, tmp_path, capsys):
    # the supply deck prints nothing itself; its post script reads the waveform
    netlist = (CASES / "standin_supply_step.sp").read_text()
    signoff_folder(monkeypatch, tmp_path / "crossing", Corner("ff", 1.35, 27, "low", "low"), netlist)
    monkeypatch.setenv("SIGNOFF_EDGE_S", "1e-08")
    assert crossing.main(["supply_inject", "high", "--post", "supply"]) == 0
    figures = figure_lists(capsys.readouterr().out)
    assert figures["peak_v"] == [pytest.approx(0.96, abs=1e-4)]
    assert "vq_v" not in figures


def test_crossing_with_no_figure_fails(monkeypatch, tmp_path):
    netlist = (CASES / "standin_supply_step.sp").read_text()
    signoff_folder(monkeypatch, tmp_path / "crossing", Corner("ff", 1.35, 27, "low", "low"), netlist)
    monkeypatch.setenv("SIGNOFF_EDGE_S", "1e-08")
    assert crossing.main(["supply", "high"]) == 1


def test_crossing_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert crossing.main(["dc", "high"]) == 1


STANDIN_LOOPS = {"core": ("xm1", 50e-6, 100e3, 20e-12, 20e3, 0.4e-12),
                 "unit": ("xm2", 20e-6, 100e3, 5e-12, 30e3, 2e-12)}


def operating_gm(folder, netlist):
    lets = "".join(f"let {quantity}_{name} = @m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt[{quantity}]\n"
                   for name, *_ in STANDIN_LOOPS.values() for quantity in ("gm", "gds"))
    names = " ".join(f"{quantity}_{name}" for name, *_ in STANDIN_LOOPS.values() for quantity in ("gm", "gds"))
    deck = (f"stand-in operating point\n{model_header(Corner())}{netlist}\nVsupply vdd 0 1.5\n"
            f"Xdut vdd 0 0 out vq classd_bias\n.control\nop\n{lets}print {names}\n.endc\n.end\n")
    return run(deck, folder)


def hand_margin(gm_drive, r1, c1, rd, cd, gm_device, gds_device):
    """T = gm_drive R1 / (1 + s R1 C1) * gm_device RO / (1 + s RO CD), RO being RD with the device's
    own output resistance."""
    ro = 1 / (1 / rd + gds_device)
    gain, first, second = gm_drive * r1 * gm_device * ro, 1 / (r1 * c1), 1 / (ro * cd)
    a, b = 1 / first**2, 1 / second**2
    omega = math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain**2 - 1))) / (2 * a * b))
    return 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))


def test_loop_command_reads_two_known_loops(monkeypatch, tmp_path, capsys):
    netlist = (CASES / "standin_loops.sp").read_text()
    signoff_folder(monkeypatch, tmp_path / "signoff", Corner(), netlist)
    assert loop.main(["ref"]) == 0
    margins = figure_lists(capsys.readouterr().out)["pm_deg"]
    gm = operating_gm(tmp_path / "op", netlist)
    for margin, (name, gm_drive, r1, c1, rd, cd) in zip(margins, STANDIN_LOOPS.values()):
        assert margin == pytest.approx(hand_margin(gm_drive, r1, c1, rd, cd, gm[f"gm_{name}"], gm[f"gds_{name}"]), abs=2)
    assert len(margins) == 2
    assert margins[0] != pytest.approx(margins[1], abs=5)


def test_loop_command_refuses_a_state_it_was_not_asked_for():
    with pytest.raises(BenchError, match="not on"):
        loop.check_state({"out_v": 0.70, "vq_v": 0.70}, "inject")
    with pytest.raises(BenchError, match="at rest"):
        loop.check_state({"out_v": 0.95, "vq_v": 0.70}, "rest")
    loop.check_state({"out_v": 0.90, "vq_v": 0.70}, "inject")


def test_loop_command_without_the_cut_net_fails(monkeypatch, tmp_path):
    netlist = (CASES / "standin_loops.sp").read_text().replace(" pg ", " pq ")
    signoff_folder(monkeypatch, tmp_path, Corner(), netlist)
    assert loop.main(["ref"]) == 1


# ----------------------------------------------------------------------------
# probe ports
# ----------------------------------------------------------------------------

def test_ports_are_brought_out_in_order():
    text = add_ports(CELL, "cell", ("pc", "OUT"))
    assert text.splitlines()[0] == ".subckt cell VDD VSS OUT pc OUT"


def test_a_port_on_no_net_of_the_cell_is_refused():
    with pytest.raises(NetlistError, match="net X is not in cell"):
        add_ports(CELL, "cell", ("X",))
