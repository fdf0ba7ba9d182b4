# ----------------------------------------------------------------------------
# test_passives.py    resistor and capacitor arrays, hand calculations
# ----------------------------------------------------------------------------
import pytest

from coabias import build
from coabias.cells import primitive
from coabias.layout.mcap import mos_capacitor, unit_capacitance
from coabias.layout.parts import LayoutInputError
from coabias.layout.resistor import bars_for, divider_order, poly_divider, poly_resistor, unit_resistance
from coabias.sim.ngspice import Corner, model_header, run
from coabias.templates import render

UNIT = unit_resistance(1410, 3600)


# bar arithmetic around one bar's value

@pytest.mark.parametrize("target, count", [(1.49 * UNIT, 1), (1.51 * UNIT, 2), (0.51 * UNIT, 1)])
def test_series_bars(target, count):
    assert bars_for(target, UNIT, "series") == count


@pytest.mark.parametrize("target, count", [(UNIT / 1.49, 1), (UNIT / 1.51, 2), (UNIT / 0.51, 1)])
def test_parallel_bars(target, count):
    assert bars_for(target, UNIT, "parallel") == count


@pytest.mark.parametrize("target, mode", [(0.49 * UNIT, "series"), (UNIT / 0.49, "parallel"), (0, "series")])
def test_zero_bars_fails(target, mode):
    with pytest.raises(LayoutInputError, match="zero bars"):
        bars_for(target, UNIT, mode)


def test_divider_order_centres_the_top_resistor():
    assert divider_order(1, 7) == ["bottom"] * 3 + ["top"] + ["bottom"] * 4


def test_resistor_devices_follow_the_mode():
    parallel = poly_resistor(570, 1.41, 3.6, "parallel")
    assert [(d.a, d.b) for d in parallel.devices if not d.dummy] == [("P", "N"), ("P", "N")]
    series = poly_resistor(3 * UNIT, 1.41, 3.6, "series")
    chain = [(d.a, d.b) for d in series.devices if not d.dummy]
    assert chain == [("P", "n1"), ("n2", "n1"), ("n2", "N")]
    assert sum(d.dummy for d in series.devices) == 2


def test_divider_nets():
    made = poly_divider(1, 7, 0.69, 20.0)
    active = [d for d in made.devices if not d.dummy]
    assert len(active) == 8
    assert [(d.a, d.b) for d in active if d.name.startswith("RTOP")] == [("P", "M")]
    assert made.ports == ["P", "M", "N", "B"]


def test_capacitor_grid_has_dummy_edges():
    made = mos_capacitor("nfet_01v8_lvt", 5.0, 5.0, 7, 4)
    assert len(made.devices) == 9 * 6
    plates = [d for d in made.devices if d.gate == "A"]
    assert len(plates) == 28
    assert all(d.drain == d.source == d.body == "B" for d in made.devices)


# the bench's figures against hand calculations, at tt on the schematics

@pytest.fixture(scope="module")
def passives(tmp_path_factory):
    cells = {name: primitive(name) for name in ("res_hpo_rl570", "res_hpo_vqdiv", "mcap_nfet_5p", "mcap_nfet_100p")}
    header = model_header(Corner()) + "".join(build.schematic(made) for made in cells.values())
    deck = render("bench_passives.sp.j2", header=header, resistor="res_hpo_rl570", divider="res_hpo_vqdiv",
                  capacitor="mcap_nfet_5p", rail_capacitor="mcap_nfet_100p", frequency="1e6")
    return run(deck, tmp_path_factory.mktemp("passives"), expect=("rl_ohm", "div_ratio", "cap_pf", "rail_cap_pf"))


def test_rl_against_sheet_and_heads(passives):
    # two bars in parallel, each 325 ohm/sq over its squares plus one head term
    assert passives["rl_ohm"] == pytest.approx(UNIT / 2, rel=0.02)


def test_divider_against_bar_count(passives):
    assert passives["div_ratio"] == pytest.approx(7 / 8, rel=0.002)


def test_capacitance_against_oxide_and_edges(passives):
    # inversion at 0.7 V gives about 85 % of the oxide value; a factor of 2 is far outside
    assert passives["cap_pf"] == pytest.approx(28 * unit_capacitance(5000, 5000) * 1e12, rel=0.25)
    assert passives["rail_cap_pf"] == pytest.approx(140 * unit_capacitance(10000, 10000) * 1e12, rel=0.25)
