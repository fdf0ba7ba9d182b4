# ----------------------------------------------------------------------------
# test_classd_benches.py    quiescent benches of classd_bias on stand-ins
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from coabias.blocks import classd_bias
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, SimulationError, figure_lists, run

CASES = Path(__file__).parent / "cases"
NOMINAL = Corner()


def run_bench(name, netlist, folder, expect):
    deck = standalone(classd_bias.bench(name), NOMINAL, netlist)
    run(deck, folder, expect=expect)
    return figure_lists((Path(folder) / "run.log").read_text())


def tank(rtank, ftank, ltank="106n"):
    text = (CASES / "standin_rc_rail.sp").read_text()
    return text.replace(".param rtank=40 ftank=20e6 ltank=106n", f".param rtank={rtank} ftank={ftank} ltank={ltank}")


def tank_impedance(rtank, ftank, frequency, ltank=106e-9):
    capacitance = 1 / ((2 * math.pi * ftank) ** 2 * ltank)
    omega = 2 * math.pi * frequency
    return 1 / abs(complex(1 / rtank, omega * capacitance - 1 / (omega * ltank)))


# rail impedance against a tank of known values

def test_rail_reads_the_tank_peak_inside_the_band(tmp_path):
    figures = run_bench("rail", tank(40, 20e6), tmp_path, ("zrail_ohm",))
    assert figures["zrail_ohm"] == [pytest.approx(40, rel=0.01)] * 2


def test_rail_sampling_holds_a_sharp_peak(tmp_path):
    # Q of 10 at 20 MHz; 100 points a decade read it within 3 %
    figures = run_bench("rail", tank(40, 20e6, "31.8n"), tmp_path, ("zrail_ohm",))
    assert figures["zrail_ohm"][0] == pytest.approx(40, rel=0.03)


@pytest.mark.parametrize("ftank", [31e6, 29e6])
def test_rail_band_ends_at_30_mhz(tmp_path, ftank):
    figures = run_bench("rail", tank(40, ftank, "31.8n"), tmp_path, ("zrail_ohm",))
    expected = 40 if ftank < 30e6 else tank_impedance(40, ftank, 30e6, 31.8e-9)
    assert figures["zrail_ohm"][0] == pytest.approx(expected, rel=0.03)
    if ftank > 30e6:
        assert figures["zrail_ohm"][0] < 38


# power-up and release readings against a settling stand-in

def settle(tau):
    return (CASES / "standin_settle.sp").read_text().replace(".param tau=1u", f".param tau={tau}")


def test_powerup_reads_the_settled_level(tmp_path):
    figures = run_bench("powerup", settle("1u"), tmp_path, ("vq_v",))
    assert figures["vq_v"] == [pytest.approx(0.45 * NOMINAL.vdd, abs=1e-3)] * 2


def test_powerup_does_not_hide_a_slow_start(tmp_path):
    figures = run_bench("powerup", settle("50u"), tmp_path, ("vq_v",))
    # 1 us ramp: the level has risen for about 20 us of the 50 us time constant
    expected = 0.45 * NOMINAL.vdd * (1 - math.exp(-20e-6 / 50e-6))
    assert figures["vq_v"][0] == pytest.approx(expected, rel=0.03)
    assert figures["vq_v"][0] < 0.62


def test_release_reads_the_level_after_release(tmp_path):
    figures = run_bench("release", settle("200n"), tmp_path, ("vq_v",))
    assert figures["vq_v"] == [pytest.approx(0.45 * NOMINAL.vdd, abs=1e-3)] * 2


# inputs that cannot be judged

def test_stand_in_without_the_rail_port_fails(tmp_path):
    netlist = settle("1u").replace(".subckt classd_bias VDD VSS RFIN OUT VQ", ".subckt classd_bias VDD VSS RFIN OUT")
    with pytest.raises(SimulationError):
        run_bench("dc", netlist, tmp_path, ("vq_v",))


def test_bench_that_prints_no_figure_fails(tmp_path):
    deck = standalone(classd_bias.bench("dc"), NOMINAL, settle("1u"))
    deck = re.sub(r"^print vq_v iq_ua$", "", deck, flags=re.M)
    with pytest.raises(SimulationError, match="printed no vq_v"):
        run(deck, tmp_path, expect=("vq_v", "iq_ua"))


# the block's own supply current against its branches

def test_iq_is_the_sum_of_the_supply_branches(tmp_path):
    netlist = classd_bias.schematic()
    sources = [line.split()[0] for line in netlist.splitlines()
               if line.startswith("X") and "pfet" in line and line.split()[3] == "VDD"]
    probes = "\n".join(f"let b{index} = @m.xdut.{name.lower()}.msky130_fd_pr__pfet_01v8_lvt[id]"
                       for index, name in enumerate(sources))
    total = " + ".join(f"abs(b{index})" for index in range(len(sources)))
    deck = standalone(classd_bias.bench("dc"), NOMINAL, netlist)
    deck = deck.replace("print vq_v iq_ua", f"{probes}\nlet branches_ua = ({total}) * 1e6\nprint vq_v iq_ua branches_ua")
    figures = run(deck, tmp_path, expect=("iq_ua", "branches_ua"))
    assert len(sources) > 20
    assert figures["branches_ua"] == pytest.approx(figures["iq_ua"], rel=0.005)


def test_schematic_holds_only_kit_devices():
    netlist = classd_bias.schematic()
    devices = [line for line in netlist.splitlines() if line and line[0].isalpha() and not line.startswith("*")]
    assert devices
    for line in devices:
        assert line[0] == "X", line
        model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
        assert re.fullmatch(r"sky130_fd_pr__(nfet_01v8_lvt|pfet_01v8_lvt|res_high_po_\dp\d\d)", model), line
    assert netlist.count(".subckt") == 1
