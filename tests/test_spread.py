# ----------------------------------------------------------------------------
# test_spread.py    VQ extremes, three sigma, margins and the offset figure
# ----------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from coabias.blocks import classd_bias
from coabias.post.spread import SpreadError, dc_figures, highest, inside, lowest, margins, three_sigma
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, run
from studies import classd_vq_spread as spread_study
from studies.classd_vq_spread import expand_m

LOG = "vq_v = 6.931000e-01\niq_ua = 3.639000e+02\nvqbuf_offset_mv = 4.100000e-01\n"


# dc log

def test_dc_figures_read_each_once():
    assert dc_figures(LOG) == {"vq_v": 0.6931, "iq_ua": 363.9, "vqbuf_offset_mv": 0.41}


@pytest.mark.parametrize("text", [
    LOG.replace("vqbuf_offset_mv", "offset"),
    LOG + "vq_v = 0.7\n",
    LOG.replace("6.931000e-01", "6.93.1"),
    LOG.replace("4.100000e-01", "nan"),
    "",
])
def test_dc_figures_refuse_a_missing_repeated_or_garbled_log(text):
    with pytest.raises(SpreadError):
        dc_figures(text)


# extremes

@pytest.mark.parametrize("points", [[("a", 0.64), ("b", 0.66)], [("b", 0.66), ("a", 0.64)]])
def test_lowest_and_highest_in_both_orders(points):
    assert lowest(points) == ("a", 0.64)
    assert highest(points) == ("b", 0.66)


@pytest.mark.parametrize("points", [[], [("a", float("nan"))], [("a", 0.6), ("b", None)]])
def test_extremes_refuse_empty_or_garbled_points(points):
    with pytest.raises(SpreadError):
        lowest(points)
    with pytest.raises(SpreadError):
        highest(points)


# three sigma against a hand calculation: 1 to 5 have mean 3 and sample sigma sqrt(2.5)

def test_three_sigma_by_hand():
    spread = three_sigma([1, 2, 3, 4, 5])
    assert spread.mean == 3
    assert spread.sigma == pytest.approx(1.5811388, rel=1e-6)
    assert spread.low == pytest.approx(3 - 4.7434165, rel=1e-6)
    assert spread.high == pytest.approx(3 + 4.7434165, rel=1e-6)


@pytest.mark.parametrize("values", [[], [0.7], [0.7, float("inf")], [0.7, "0.71"]])
def test_three_sigma_refuses_too_few_or_garbled_values(values):
    with pytest.raises(SpreadError):
        three_sigma(values)


# margins to the window, each side and both orders of the two points

def test_margins_of_each_end():
    low, high = three_sigma([0.650, 0.660]), three_sigma([0.740, 0.750])
    below, above = margins(low, high, (0.62, 0.78))
    assert below == pytest.approx(low.low - 0.62)
    assert above == pytest.approx(0.78 - high.high)
    swapped = margins(high, low, (0.62, 0.78))
    assert swapped == (pytest.approx(high.low - 0.62), pytest.approx(0.78 - low.high))


def test_margin_just_past_the_target_misses():
    spread = three_sigma([0.6425, 0.6445])
    below, _ = margins(spread, spread, (0.62, 0.78))
    assert 0.019 < below < 0.020 and not inside(below, 0.020)
    spread = three_sigma([0.6435, 0.6455])
    below, _ = margins(spread, spread, (0.62, 0.78))
    assert 0.020 < below < 0.021 and inside(below, 0.020)


def test_margins_refuse_an_empty_window():
    spread = three_sigma([0.7, 0.71])
    with pytest.raises(SpreadError):
        margins(spread, spread, (0.78, 0.62))


# limits: the window and the offset line, just inside and just past

@pytest.mark.parametrize("value, low, high, expected", [
    (0.6200, 0.62, 0.78, True), (0.6199, 0.62, 0.78, False),
    (0.7800, 0.62, 0.78, True), (0.7801, 0.62, 0.78, False),
    (4.99, -5, 5, True), (5.01, -5, 5, False), (-4.99, -5, 5, True), (-5.01, -5, 5, False),
])
def test_limits(value, low, high, expected):
    assert inside(value, low, high) is expected


def test_limits_refuse_nan():
    with pytest.raises(SpreadError):
        inside(math.nan, -5, 5)


# m groups repeated finger by finger

def test_expand_m_repeats_kit_devices_only():
    text = ("XQT q_ot ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2 m=3\n"
            "XQA q_n VQ q_ot VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.6\n"
            "Xdut vdd vss rfin out vq classd_bias m=2\n")
    lines = expand_m(text).splitlines()
    assert lines[:3] == [f"XQT_{copy} q_ot ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=2" for copy in range(3)]
    assert lines[3:] == text.splitlines()[1:]


# the offset figure is VQ against vq0f, in mV, with its sign

def test_offset_figure_against_the_two_nodes(tmp_path):
    deck = standalone(classd_bias.bench("dc"), Corner("ss", 1.35, -40, "high", "high"), classd_bias.schematic())
    deck = deck.replace("print vq_v", "let rail_v = v(vq)\nlet follow_v = v(xdut.vq0f)\nprint rail_v follow_v\nprint vq_v")
    figures = run(deck, tmp_path, expect=("rail_v", "follow_v", "vqbuf_offset_mv"))
    assert figures["vqbuf_offset_mv"] == pytest.approx((figures["rail_v"] - figures["follow_v"]) * 1e3, abs=1e-3)


# the centre of architecture section 4.1: mean -/+ 3 sigma at the lowest and
# highest points of the sweep each at least 20 mV inside the window

def test_vq_centred_at_three_sigma(tmp_path):
    netlist = classd_bias.schematic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, _ = spread_study.samples(pool, spread_study.LOW_POINT, netlist, "low", tmp_path)
        high, _ = spread_study.samples(pool, spread_study.HIGH_POINT, netlist, "high", tmp_path)
    below, above = margins(low, high, spread_study.WINDOW)
    assert inside(below, spread_study.TARGET_MARGIN), f"mean - 3 sigma {below * 1e3:.1f} mV above the floor"
    assert inside(above, spread_study.TARGET_MARGIN), f"mean + 3 sigma {above * 1e3:.1f} mV under the ceiling"
