# ----------------------------------------------------------------------------
# test_sizing.py    driver coefficients, eq. (6) and the size searches
# ----------------------------------------------------------------------------
import math
import tomllib

import numpy as np
import pytest

from coabias.layout.resistor import unit_resistance
from coabias.sim.ngspice import Corner, model_header, run
from coabias.sizing import generator
from coabias.sizing.coefficients import (STEP_V, SizingError, clip, coefficients, eq6, evaluation_point, fit_at,
                                         read_curve)
from coabias.sizing.driver import driver_values
from coabias.sizing.search import first_failing, least, smallest_passing, worst
from coabias.templates import render

SWEEP = np.round(np.arange(0.3, 1.3 + 1e-9, STEP_V), 6)


def cubic(g0, g1, g2, g3, centre=0.7):
    x = SWEEP - centre
    return g0 + g1 * x + g2 * x ** 2 + g3 * x ** 3


# eq. (6)

def test_paper_example():
    # section II.C: G2 = -6.3, 0.5 G3 = 7.8, r = 0.33 give 0.22 V
    assert eq6(-6.3, 15.6, 0.33) == pytest.approx(0.216, abs=0.005)


@pytest.mark.parametrize("g2, g3, message", [(-6.3, 0.0, "G3 = 0 is not positive"),
                                             (-6.3, -1.0, "is not positive"),
                                             (0.0, 15.6, "G2 = 0 is not negative"),
                                             (2.0, 15.6, "is not negative")])
def test_eq6_refuses_a_point_outside_the_region(g2, g3, message):
    with pytest.raises(SizingError, match=message):
        eq6(g2, g3)


@pytest.mark.parametrize("value, expected, clipped", [(0.149, 0.15, True), (0.15, 0.15, False),
                                                      (0.30, 0.30, False), (0.301, 0.30, True)])
def test_design_value_is_clipped_to_the_window(value, expected, clipped):
    assert clip(value, 0.15, 0.30) == (pytest.approx(expected), clipped)


# beta from both ends of the window, architecture section 4.3

def test_beta_window_of_the_architecture():
    # VQ 0.70 V +/- 72 mV, 2 % drain terms, top 0.98 V, floor 0.15 V: 0.2437 to 0.2641
    least, greatest = generator.beta_window(0.70, 0.072, 0.02, 0.98, 0.15)
    assert least == pytest.approx(0.15 / (0.628 * 0.98), rel=1e-6)
    assert greatest == pytest.approx((0.98 / 0.772 - 1) / 1.02, rel=1e-6)
    assert least == pytest.approx(0.2437, abs=1e-4) and greatest == pytest.approx(0.2641, abs=1e-4)


@pytest.mark.parametrize("budget, leaves", [(0.0822, True), (0.0824, False)])
def test_budget_just_past_the_last_beta_fails_clearly(budget, leaves):
    # both ends meet at a budget of 82.3 mV
    if leaves:
        least, greatest = generator.beta_window(0.70, budget, 0.02, 0.98, 0.15)
        assert least <= greatest
    else:
        with pytest.raises(SizingError, match="no beta holds both ends of the window"):
            generator.beta_window(0.70, budget, 0.02, 0.98, 0.15)


@pytest.mark.parametrize("budget, drain", [(0.70, 0.02), (0.072, 1.0)])
def test_budget_that_leaves_no_b_fails(budget, drain):
    with pytest.raises(SizingError, match="leaves no positive B"):
        generator.beta_window(0.70, budget, drain, 0.98, 0.15)


@pytest.mark.parametrize("b_eq6, beta, moved", [(0.2001, 0.2641, "greatest"), (0.160, 0.2437, "least"),
                                                (0.180, 0.180 / 0.70, None)])
def test_design_beta_is_eq6_held_inside_the_window(b_eq6, beta, moved):
    chosen, b_design, note = generator.design_b(b_eq6, 0.70, 0.2437, 0.2641)
    assert chosen == pytest.approx(beta, rel=1e-6)
    assert b_design == pytest.approx(beta * 0.70, rel=1e-6)
    assert (moved or "") in note and bool(note) == (moved is not None)


@pytest.mark.parametrize("b_eq6, words", [(0.2001, "0.0152 V short of eq. (6)"), (0.160, "over eq. (6)")])
def test_report_gives_beta_and_the_shortfall(b_eq6, words):
    lines = generator.b_report(b_eq6, 0.70, 0.2437, 0.2641)
    assert "0.2437 to 0.2641" in lines[0]
    assert words in lines[1]
    assert "not measured" in lines[2]


def test_report_quotes_the_measured_amplitude_and_the_shortfall():
    lines = generator.b_report(0.20, 0.70, 0.2437, 0.2641, {"b_v": 0.23, "amp_df_v": 0.09, "r": 0.7})
    assert "amplitude at the spacing 0.0900 V" in lines[2]
    assert "falls 0.1100 V short" in lines[2]


@pytest.mark.parametrize("side, chosen", [(None, 22), ("under", 23), ("over", 22)])
def test_trim_keeps_b_on_the_asked_side(side, chosen):
    tried = {22: {"b_v": 0.1887}, 23: {"b_v": 0.1806}}
    assert generator.pick_trim(tried, 0.1849, side) == chosen


@pytest.mark.parametrize("order", [(21, 22), (22, 21)])
def test_trim_picks_the_nearest_in_both_orders(order):
    values = {21: {"b_v": 0.195}, 22: {"b_v": 0.186}}
    tried = {count: values[count] for count in order}
    assert generator.pick_trim(tried, 0.1849) == 22


def test_trim_of_nothing_fails():
    with pytest.raises(SizingError, match="no MBP finger count"):
        generator.pick_trim({}, 0.1849)


@pytest.mark.parametrize("ms, bp, m2", [(70, 23, 320), (100, 24, 320), (60, 5, 320)])
def test_replica_follows_the_ratio_of_mbp_to_m2(ms, bp, m2):
    finger, count = generator.replica_fingers(ms, bp, m2)
    assert finger * count == pytest.approx(ms * bp / m2, rel=0.005)


def test_replica_under_the_least_width_fails():
    with pytest.raises(SizingError, match="least width"):
        generator.replica_fingers(40, 1, 320)


def test_evaluation_point_is_the_top_of_the_nominal_swing():
    assert evaluation_point(0.70, 0.20) == pytest.approx(1.10)


# coefficients of a known cubic

def test_cubic_coefficients_match_hand_values():
    current = cubic(6e-4, 6.3e-3, 1.6e-2, -2.1e-2)
    for point in (0.5, 0.7, 1.1):
        g1, g2, g3 = fit_at(SWEEP, current, point)
        x = point - 0.7
        assert g1 == pytest.approx(6.3e-3 + 2 * 1.6e-2 * x + 3 * -2.1e-2 * x ** 2, rel=0.01)
        assert g2 == pytest.approx(1.6e-2 + 3 * -2.1e-2 * x, rel=0.01)
        assert g3 == pytest.approx(-2.1e-2, rel=0.01)


def test_cubic_coefficients_with_solver_noise():
    current = cubic(6e-4, 6.3e-3, 1.6e-2, -2.1e-2)
    # the transfer bench runs at reltol 1e-6 and abstol 1e-14
    noise = np.random.default_rng(20261221).normal(0.0, 1.0, len(current)) * (1e-6 * np.abs(current) + 1e-14)
    g1, g2, g3 = fit_at(SWEEP, current + noise, 0.7)
    assert g1 == pytest.approx(6.3e-3, rel=0.05)
    assert g2 == pytest.approx(1.6e-2, rel=0.05)
    assert g3 == pytest.approx(-2.1e-2, rel=0.05)


def test_coefficient_table_covers_only_full_windows():
    rows = coefficients(SWEEP, cubic(0, 1, 0, 0))
    assert rows[0, 0] == pytest.approx(0.33)
    assert rows[-1, 0] == pytest.approx(1.27)


# garbled curves

def curve_text(voltage, current):
    return "".join(f" {v:.6e}  {i:.6e}\n" for v, i in zip(voltage, current))


def test_curve_reads_wrdata_columns():
    voltage, current = read_curve(curve_text(SWEEP, cubic(0, 1, 0, 0)))
    assert len(voltage) == len(SWEEP)
    assert current[0] == pytest.approx(-0.4)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" 3.0e-01  1.0e-04\n 3.02e-01  abc\n", "line 2 is not numeric"),
    (" 3.0e-01\n", "does not hold a voltage and a current"),
    (" 3.0e-01  1e-4\n 3.0e-01  2e-4\n", "does not increase"),
    (" 3.02e-01  1e-4\n 3.0e-01  2e-4\n", "does not increase"),
])
def test_garbled_curve_fails(text, message):
    with pytest.raises(SizingError, match=message):
        read_curve(text)


def test_curve_shorter_than_one_window_fails():
    voltage = SWEEP[:20]
    with pytest.raises(SizingError, match="fewer than the 31 of one differentiation window"):
        fit_at(voltage, cubic(0, 1, 0, 0)[:20], voltage[10])


def test_point_too_near_the_sweep_end_fails():
    with pytest.raises(SizingError, match="within 30 mV of the end"):
        fit_at(SWEEP, cubic(0, 1, 0, 0), 1.29)


def test_unknown_corner_fails():
    corners = generator.locked_corners(generator.load_limits())
    with pytest.raises(SizingError, match="unknown corner 'nokit'"):
        generator.corner_by_name(corners, "nokit")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SizingError, match="cannot read the limits"):
        generator.load_limits(tmp_path / "none.toml")


# worst and least picks, in both orders

@pytest.mark.parametrize("figures, corner", [({"fs": 14.9, "ss": 13.2}, "fs"), ({"fs": 13.2, "ss": 14.9}, "ss")])
def test_worst_fall_corner_in_both_orders(figures, corner):
    assert worst(figures) == (corner, figures[corner])


@pytest.mark.parametrize("figures, corner", [({"fs": 16.2, "ss": 15.8}, "ss"), ({"fs": 15.8, "ss": 16.2}, "fs")])
def test_least_one_finger_fall_in_both_orders(figures, corner):
    assert least(figures) == (corner, figures[corner])


@pytest.mark.parametrize("figures", [{}, {"fs": float("nan"), "ss": 13.0}, {"fs": None}])
def test_missing_figure_is_refused(figures):
    with pytest.raises(SizingError):
        worst(figures)


@pytest.mark.parametrize("late_corner", ["fs", "ss"])
def test_fall_just_past_the_limit_takes_the_next_width(late_corner):
    def falls(width):
        slow = 15.01 if width == 200 else 14.9
        return {"fs": 13.0, "ss": 13.0, late_corner: slow}
    width, figures, tried = smallest_passing([160, 200, 240], lambda w: falls(w) if w > 160 else {"fs": 16.0,
                                                                                                  "ss": 16.0}, 15.0)
    assert width == 240
    assert [row[0] for row in tried] == [160, 200, 240]


def test_fall_at_the_limit_holds():
    width, _, _ = smallest_passing([200, 240], lambda width: {"fs": 15.0, "ss": 14.0}, 15.0)
    assert width == 200


def test_no_width_holding_the_fall_fails():
    with pytest.raises(SizingError, match="no candidate holds 15"):
        smallest_passing([200, 240], lambda width: {"fs": 15.5}, 15.0)


@pytest.mark.parametrize("slow, unit", [((15.49, 15.6), 8), ((15.5, 15.6), 10)])
def test_unit_finger_must_fail_the_fall_with_margin(slow, unit):
    falls = {10: {"fs": slow[0], "ss": slow[1]}, 8: {"fs": 16.0, "ss": 16.2}}
    chosen, _, _ = first_failing([10, 8], falls.__getitem__, 15.5)
    assert chosen == unit


def test_rl_bar_length_gives_the_value():
    body = generator.rl_bar_length(340)
    assert unit_resistance(1410, body * 1000) / generator.RL_BARS == pytest.approx(340, rel=0.002)


def test_branch_sweep_without_a_crossing_fails():
    text = "".join(f"{v} 1e-6 {v} 5e-5 {v} 0.9 {v} 5e-4 {v} 1.3\n" for v in (1.35, 1.3, 1.25))
    with pytest.raises(SizingError, match="never carries IBP"):
        generator.branch_point(text, "branch.txt", 1.35)


def test_garbled_branch_sweep_fails():
    with pytest.raises(SizingError, match="does not hold the five swept columns"):
        generator.branch_point("1.35 1e-6 1.35\n", "branch.txt", 1.35)


def test_branch_point_reads_the_drop_of_ms_from_the_supply():
    # MBP crosses IBP half-way between the rows; M2's source is 60 mV under VDD there
    text = ("1.0 3e-5 1.0 4e-5 1.0 0.88 1.0 5e-4 1.0 1.30\n"
            "0.9 5e-5 0.9 4e-5 0.9 0.90 0.9 6e-4 0.9 1.28\n")
    point = generator.branch_point(text, "branch.txt", 1.35)
    assert point["ms_drop_v"] == pytest.approx(0.06, abs=1e-9)
    assert point["b_v"] == pytest.approx(0.89 - generator.BRANCH_VQ, abs=1e-9)
    assert point["i2_ua"] == pytest.approx(550, rel=1e-6)


# second simulation at one bias point

def test_coefficients_against_small_signal_and_harmonics(tmp_path):
    corner = Corner()
    values = driver_values()
    deck = render("bench_transfer.sp.j2", header=model_header(corner), driver=values, vdd=corner.vdd, bias=0.7,
                  start=0.3, stop=1.3, step=STEP_V, data="curve.txt")
    run(deck, tmp_path / "curve", expect=("iq_a",))
    voltage, current = read_curve((tmp_path / "curve" / "curve.txt").read_text())
    g1, g2, g3 = fit_at(voltage, current, 0.7)

    amplitude, frequency = 0.015, 1e5
    deck = render("bench_harmonics.sp.j2", header=model_header(corner), driver=values, vdd=corner.vdd, bias=0.7,
                  amplitude=amplitude, frequency=frequency, data="tone.txt")
    figures = run(deck, tmp_path / "tone", expect=("gm_s",))
    data = np.loadtxt(tmp_path / "tone" / "tone.txt")
    period = 1 / frequency
    keep = data[:, 0] >= period - 1e-15
    time, drain = data[keep, 0], data[keep, 1]

    def harmonic(n):
        return 2 / period * np.trapezoid(drain * np.cos(2 * math.pi * n * frequency * time), time)

    assert g1 == pytest.approx(figures["gm_s"], rel=0.10)
    assert g2 * amplitude ** 2 / 2 == pytest.approx(harmonic(2), rel=0.10)
    assert g3 * amplitude ** 3 / 4 == pytest.approx(harmonic(3), rel=0.10)
    assert g2 > 0 > g3


# the committed sizes are what the generator gives

def test_fresh_run_gives_the_committed_sizes(tmp_path):
    design, _, _ = generator.generate(tmp_path, jobs=2, report=lambda line: None)
    fresh = tomllib.loads(generator.sizes_text(design))
    committed = tomllib.loads(generator.SIZES.read_text())
    assert fresh.keys() == committed.keys()
    for section, values in committed.items():
        assert fresh[section].keys() == values.keys(), section
        for key, value in values.items():
            if isinstance(value, float):
                assert fresh[section][key] == pytest.approx(value, rel=2e-3, abs=1e-3), f"{section}.{key}"
            else:
                assert fresh[section][key] == value, f"{section}.{key}"
