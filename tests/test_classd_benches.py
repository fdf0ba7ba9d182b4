# ----------------------------------------------------------------------------
# test_classd_benches.py    benches of classd_bias on stand-ins
# ----------------------------------------------------------------------------
import math
import re
import tomllib
from pathlib import Path

import pytest

from coabias.blocks import classd_bias
from coabias.post import imd3, supply, twotone
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, SimulationError, figure_lists, model_header, run
from coabias.sizing.driver import injection_deck

CASES = Path(__file__).parent / "cases"
OWN_ROWS = Path(__file__).parents[1] / "signoff" / "classd_bias.toml"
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


def test_offset_reads_the_rail_above_vq0f(tmp_path):
    figures = run_bench("dc", settle("1u"), tmp_path, ("vqbuf_offset_mv",))
    assert figures["vqbuf_offset_mv"] == [pytest.approx(2.0, abs=1e-3)]


def test_bench_that_prints_no_figure_fails(tmp_path):
    deck = standalone(classd_bias.bench("dc"), NOMINAL, settle("1u"))
    deck = re.sub(r"^print vq_v iq_ua vqbuf_offset_mv$", "", deck, flags=re.M)
    with pytest.raises(SimulationError, match="printed no vq_v"):
        run(deck, tmp_path, expect=("vq_v", "iq_ua"))


# the block's own supply current against its branches

def test_iq_is_the_sum_of_the_supply_branches(tmp_path):
    netlist = classd_bias.schematic()
    sources = classd_bias.supply_pfets(netlist)
    probes = "\n".join(f"let b{index} = @m.xdut.{name.lower()}.msky130_fd_pr__pfet_01v8_lvt[id]"
                       for index, name in enumerate(sources))
    total = " + ".join(f"abs(b{index})" for index in range(len(sources)))
    deck = standalone(classd_bias.bench("dc"), NOMINAL, netlist)
    deck = deck.replace("print vq_v iq_ua",
                        f"{probes}\nlet branches_ua = ({total}) * 1e6\nprint vq_v iq_ua branches_ua")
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
        assert re.fullmatch(r"sky130_fd_pr__(nfet_01v8_lvt|pfet_01v8_lvt|pfet_01v8|res_high_po_\dp\d\d|cap_mim_m3_1)", model), line
    assert netlist.count(".subckt") == 1


# move of B by the ripple against a stand-in that follows VDD by half

@pytest.mark.parametrize("phase", [0, 90])
def test_ripple_move_of_a_half_supply_follower(tmp_path, phase):
    netlist = (CASES / "standin_supply_follower.sp").read_text()
    deck = standalone(classd_bias.bench("ripple_move"), Corner("tt", 1.35, 27), netlist,
                      f"tone_v=0.2 spacing_hz=5e6 cload=20p ripple_deg={phase}")
    figures = run(deck, tmp_path, expect=("b_v", "b_move_mv"))
    assert figures["b_v"] == pytest.approx(0.010, abs=2e-4)
    assert figures["b_move_mv"] == pytest.approx(10.0, abs=0.2)


# fall against 2.2 RC, two-tone figures against known cosines

@pytest.mark.parametrize("rout, slow", [("1k", False), ("3.4k", True)])
def test_fall_reads_an_rc_discharge(tmp_path, rout, slow):
    netlist = (CASES / "standin_rc_fall.sp").read_text().replace(".param rout=1k", f".param rout={rout}")
    deck = standalone(classd_bias.bench("fall"), NOMINAL, netlist, "tone_v=0.2 cload=20p")
    figures = run(deck, tmp_path, expect=("t90_10_ns",))
    # the load is 20 pF and the driver's CS gate of about 0.09 pF
    resistance = 3.4e3 if slow else 1e3
    expected = resistance * 20.09e-12 * math.log(9) * 1e9
    assert figures["t90_10_ns"] == pytest.approx(expected, rel=0.02)
    if slow:
        assert figures["t90_10_ns"] > 10 * 15


def cosine_standin(first, second):
    text = (CASES / "standin_cosines.sp").read_text()
    return text.replace(".param a1=0.09 a2=0.03", f".param a1={first} a2={second}")


@pytest.mark.parametrize("first, second", [(0.09, 0.03), (0.03, 0.09)])
def test_twotone_figures_of_known_cosines(tmp_path, first, second):
    deck = standalone(classd_bias.bench("twotone"), NOMINAL, cosine_standin(first, second),
                      "tone_v=0.2 spacing_hz=5e6 cload=20p")
    figures = run(deck, tmp_path, expect=("b_v", "vmax_v", "ripple_mv"))
    phase = [2 * math.pi * k / 4000 for k in range(4000)]
    wave = [first * math.cos(x) + second * math.cos(2 * x) - first - second for x in phase]
    assert figures["b_v"] == pytest.approx(max(wave), abs=1e-3)
    assert figures["vmax_v"] == pytest.approx(0.7 + max(wave), abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx((max(wave) - min(wave)) * 1e3, abs=1)
    assert twotone.figures(tmp_path)["r_ratio"] == pytest.approx(second / first, rel=0.01)


# imd3 bench against the driver alone under the same injection

def imd3_run(folder, b, r):
    text = (CASES / "standin_injection.sp").read_text().replace(".param b=0.1 r=0.33", f".param b={b} r={r}")
    deck = standalone(classd_bias.bench("imd3"), NOMINAL, text, "tone_v=0.2 spacing_hz=5e6 cload=20p")
    run(deck, folder, expect=("vq_fixed_v",))
    return imd3.figures(folder)


def driver_alone(folder, b, r):
    run(injection_deck(model_header(NOMINAL), 0.7, b, r), folder)
    return imd3.run_sidebands(folder, 1)[0]


def test_imd3_copies_agree_without_injection(tmp_path):
    figures = imd3_run(tmp_path, 0, 0)
    assert figures["improve_db"] == pytest.approx(0, abs=0.02)
    assert figures["im3_low_fixed_dbc"] == pytest.approx(figures["im3_low_biased_dbc"], abs=0.02)


def test_imd3_bench_matches_the_driver_alone(tmp_path):
    figures = imd3_run(tmp_path / "bench", 0.1, 0.33)
    fixed = driver_alone(tmp_path / "fixed", 0, 0)
    injected = driver_alone(tmp_path / "injected", 0.1, 0.33)
    assert figures["im3_low_fixed_dbc"] == pytest.approx(fixed[0], abs=0.2)
    assert figures["im3_high_biased_dbc"] == pytest.approx(injected[1], abs=0.2)
    assert figures["improve_db"] == pytest.approx(max(fixed) - max(injected), abs=0.2)
    # the injection of eq. (1) near its best amplitude improves this driver
    assert figures["improve_db"] > 5


# the reference restarts when its core stops while VQ0 is still up (review of milestone 2e)

def core_stopped(folder, stop_s):
    """OUT when the core's gate pc is held at VDD for stop_s from 10 us, and OUT 20 us after the release."""
    netlist = re.sub(r"^(\.subckt classd_bias .*)$", r"\1 pc", classd_bias.schematic(), flags=re.M)
    corner = Corner("ss", 1.35, 125, "high", "high")
    release = 10e-6 + stop_s
    deck = "\n".join([
        "classd_bias core stopped, then released",
        model_header(corner) + netlist,
        "Vsupply vdd 0 {vdd}",
        "Vrfin rfin 0 0",
        "Xdut vdd 0 rfin out vq pcx classd_bias",
        "Cload out 0 20p",
        f"Vstop stop 0 pwl(0 0 10u 0 10.01u 1 {release:g} 1 {release + 10e-9:g} 0)",
        "Sstop pcx vdd stop 0 hold",
        ".model hold sw vt=0.5 vh=0.01 ron=100 roff=1e12",
        ".control",
        f"tran 10n {release + 25e-6:g}",
        f"meas tran stopped find v(out) at={release:g}",
        f"meas tran restarted avg v(out) from={release + 19e-6:g} to={release + 25e-6:g}",
        "print stopped restarted",
        ".endc",
        ".end",
    ])
    figures = run(deck, folder, expect=("stopped", "restarted"))
    limits = next(row for row in tomllib.loads(OWN_ROWS.read_text())["spec"] if row["name"] == "vq_powerup")
    return figures, limits


def test_reference_restarts_after_its_core_is_stopped(tmp_path):
    figures, limits = core_stopped(tmp_path, 5e-6)
    assert figures["stopped"] < limits["min"] - 0.01
    assert limits["min"] <= figures["restarted"] <= limits["max"]


def test_reference_restarts_after_a_longer_stop(tmp_path):
    figures, limits = core_stopped(tmp_path, 10e-6)
    assert figures["stopped"] < limits["min"] - 0.01
    assert limits["min"] <= figures["restarted"] <= limits["max"]


# supply step and power-up with X held, on stand-ins

def supply_step(name, edge, folder):
    netlist = (CASES / "standin_supply_step.sp").read_text()
    run(standalone(classd_bias.bench(name), Corner("tt", 1.35), netlist, f"edge_s={edge:g}"), folder)
    return supply.figures(folder)


@pytest.mark.parametrize("edge", [1e-6, 1e-8])
def test_supply_step_reads_the_stand_in_at_rest(tmp_path, edge):
    # VQ ends the 20 us hold within 0.1 mV of 0.70 V + 0.1 x 0.6 V
    figures = supply_step("supply", edge, tmp_path)
    assert figures["vq_v"] == [pytest.approx(0.70, abs=1e-4), pytest.approx(0.76, abs=1e-4)]
    assert figures["peak_v"] == pytest.approx(0.76, abs=1e-4)


@pytest.mark.parametrize("edge", [1e-6, 1e-8])
def test_supply_step_holds_x_of_the_stand_in(tmp_path, edge):
    figures = supply_step("supply_inject", edge, tmp_path)
    assert "vq_v" not in figures
    assert figures["peak_v"] == pytest.approx(0.96, abs=1e-4)
    assert figures["rail_v"] == [pytest.approx(0.70, abs=1e-4), pytest.approx(0.76, abs=1e-4)]


def test_powerup_with_x_held_prints_its_peak(tmp_path):
    netlist = (CASES / "standin_supply_step.sp").read_text()
    figures = run_bench("powerup_inject", netlist, tmp_path, ("peak_v", "rail_v"))
    # at 1.5 V VQ settles at 0.715 V and OUT 0.2 V above it
    assert figures["peak_v"] == [pytest.approx(0.915, abs=1e-3)] * 2


def test_powerup_without_injection_prints_no_peak(tmp_path):
    # the force misses: the stand-in's X is renamed, so OUT stays on VQ
    netlist = (CASES / "standin_supply_step.sp").read_text().replace("X VDD 100k", "xinner VDD 100k")
    netlist = netlist.replace("v(X) < 0.6", "v(xinner) < 0.6")
    figures = run_bench("powerup_inject", netlist, tmp_path, ())
    assert "peak_v" not in figures and "rail_v" not in figures
