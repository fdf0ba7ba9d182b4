# ----------------------------------------------------------------------------
# test_supply_step.py    VQ's excursion on a supply step against a hand figure
# ----------------------------------------------------------------------------
import math

import numpy as np

from coabias.blocks import classd_bias
from coabias.sim import loop
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, model_header, run

POINT = Corner("fs", 1.35, 125, "low", "low")
TOP_V = 1.95
UP_S, EDGE_S, HOLD_S = 2e-6, 1e-6, 20e-6
SLOPE_N = 1.3           # weak-inversion slope factor taken for the core pfets and MR
BOLTZMANN_V = 8.617e-5  # k / q, V per K
PROBES = "v(xdut.pc) v(xdut.ref_s) v(xdut.ref_p) v(xdut.ref_sa)"


def unfiltered_tail(netlist):
    """The schematic with XCTB's gate on VSS and its filter left out, as before the repair of the
    supply step, where the step moves VQ by tens of millivolts."""
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == "XCTB":
            words[2] = "VSS"
            line = " ".join(words)
        elif words and words[0].startswith(("XRTF", "XCTF", "XCTS")):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_step_excursion_against_pc_lag_and_core_loop(tmp_path):
    """A lag of pc behind VDD raises the core current by lag / (n VT + I RD), so VR rises by that
    share of I R2 + n VT, and VQ0 by the tap ratio more. That figure ignores the loop's correction
    while the lag builds, so the excursion must lie between half of it and all of it. The
    excursion then decays toward the new level with the closed core loop, whose time constant
    is about 1 / (2 pi f_c); the run must decay within 0.4 to 1.0 of it. The check runs without
    the tail filter, whose purpose is to leave no lag worth reading."""
    netlist = unfiltered_tail(classd_bias.schematic())
    assert "ctb_g" not in " ".join(line for line in netlist.splitlines() if line.startswith("X"))
    sizes, _ = classd_bias.sizes()
    header = tmp_path / "header.sp"
    header.write_text(model_header(POINT))

    # core loop crossover at the point
    core = loop.run_case("core", "pc", {}, "rest", header, netlist, tmp_path / "loop")
    loop_tau = 1 / (2 * math.pi * core["crossover_hz"])

    # the step at rest, with the core's nodes written
    bench = classd_bias.bench("supply").replace("wrdata out.txt v(out) v(vdd) v(vq)",
                                                f"wrdata out.txt v(out) v(vdd) v(vq)\nwrdata core.txt {PROBES}")
    run(standalone(bench, POINT, netlist, f"edge_s={EDGE_S:g}"), tmp_path / "step")
    data = np.loadtxt(tmp_path / "step" / "out.txt")
    core_nodes = np.loadtxt(tmp_path / "step" / "core.txt")
    time, out, vdd = data[:, 0], data[:, 1], data[:, 3]
    pc, ref_s, ref_p, ref_sa = (core_nodes[:, column] for column in (1, 3, 5, 7))

    # operating point before the step
    before = np.searchsorted(time, UP_S) - 1
    drop_r1 = ref_s[before] - ref_p[before]
    drop_r2 = drop_r1 * sizes.r2_bars / sizes.r1_bars
    drop_rd = vdd[before] - ref_sa[before]
    slope_v = SLOPE_N * BOLTZMANN_V * (POINT.temp + 273.15)
    tap = (sizes.rs_top + sizes.rs_bottom) / sizes.rs_bottom

    # hand figure from the lag
    hold = (time >= UP_S) & (time < UP_S + EDGE_S + HOLD_S)
    lag = ((vdd - pc) - (vdd[before] - pc[before]))[hold].max()
    hand = tap * lag * (drop_r2 + slope_v) / (slope_v + drop_rd)
    excursion = (out - out[before])[hold].max()
    assert lag > 1e-3
    assert hand / 2 <= excursion <= hand, (excursion, hand)

    # decay toward the level at the top of the supply
    settled = run(standalone(classd_bias.bench("dc"), Corner(POINT.process, TOP_V, POINT.temp, POINT.res, POINT.cap),
                             netlist), tmp_path / "dc", ("vq_v",))["vq_v"]
    peak = int(np.argmax(np.where(hold, out, -np.inf)))
    fallen = hold & (time > time[peak]) & (out - settled < (out[peak] - settled) / math.e)
    assert fallen.any()
    decay = time[int(np.argmax(fallen))] - time[peak]
    assert 0.4 * loop_tau <= decay <= loop_tau, (decay, loop_tau)


# Power-up at rest: once OUT has come up into the vq window it should stay
# there. Design review DR46 found VQ0 overshooting after su falls, which
# takes OUT over the window for some microseconds at fs, res high, -40 C,
# 1.95 V.

OVERSHOOT_POINT = Corner("fs", 1.95, -40, "high", "high")
WINDOW_V = (0.62, 0.78)


def test_out_stays_in_the_vq_window_once_it_is_up(tmp_path):
    bench = classd_bias.bench("powerup").replace("alterparam tramp=100u",
                                                 "wrdata traces.txt v(out)\nquit\nalterparam tramp=100u", 1)
    run(standalone(bench, OVERSHOOT_POINT, classd_bias.schematic()), tmp_path)
    data = np.loadtxt(tmp_path / "traces.txt")
    time, out = data[:, 0], data[:, 1]
    entered = np.flatnonzero(out >= WINDOW_V[0])
    assert entered.size
    up = out[entered[0]:]
    assert WINDOW_V[0] <= up.min() and up.max() <= WINDOW_V[1], (up.min(), up.max())


# A short power-off with the injection on: VDD falls from 1.50 V to 0 V in
# 10 ns, stays off for 10 us and returns in 1 us, with X held at VSS, at
# tt, 27 C. Once VDD is back in its range, OUT should stay at or under the
# 1.00 V of vout_max (classd_bias datasheet, section 16; design review
# DR47).

OFF_POINT = Corner("tt", 1.50, 27, "nom", "nom")
OFF_START_S, OFF_FALL_S, OFF_HOLD_S, OFF_RETURN_S, OFF_AFTER_S = 2e-6, 10e-9, 10e-6, 1e-6, 8e-6
SUPPLY_LOW_V = 1.35
OUT_MAX_V = 1.00


def power_off_bench():
    """The supply bench with the injection held on, its step replaced by the power-off and X held
    at VSS."""
    down = OFF_START_S + OFF_FALL_S
    back = down + OFF_HOLD_S
    lines = classd_bias.bench("supply_inject").splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("Vsupply"))
    assert lines[first + 1].startswith("+")
    lines[first:first + 2] = [f"Vsupply vdd 0 pwl(0 {{vdd}} {OFF_START_S:g} {{vdd}} {down:g} 0 {back:g} 0"
                              f" {back + OFF_RETURN_S:g} {{vdd}})"]
    replaced = {".csparam end_s=": f".csparam end_s={back + OFF_RETURN_S + OFF_AFTER_S:g}",
                "Vforce xdut.x 0 ": "Vforce xdut.x 0 0"}
    for start, line in replaced.items():
        found = [number for number, text in enumerate(lines) if text.startswith(start)]
        assert len(found) == 1, start
        lines[found[0]] = line
    return "\n".join(lines) + "\n"


def test_out_stays_under_its_limit_after_a_short_power_off(tmp_path):
    run(standalone(power_off_bench(), OFF_POINT, classd_bias.schematic(), f"edge_s={OFF_FALL_S:g}"), tmp_path)
    data = np.loadtxt(tmp_path / "out.txt")
    time, out, vdd = data[:, 0], data[:, 1], data[:, 3]
    assert vdd[time < OFF_START_S].min() > SUPPLY_LOW_V
    assert vdd[(time > OFF_START_S + OFF_FALL_S) & (time < OFF_START_S + OFF_FALL_S + OFF_HOLD_S)].max() < 0.01
    back = time > OFF_START_S + OFF_FALL_S + OFF_HOLD_S
    in_range = back & (vdd >= SUPPLY_LOW_V)
    assert in_range.any() and time[-1] > OFF_START_S + OFF_FALL_S + OFF_HOLD_S + OFF_RETURN_S + OFF_AFTER_S / 2
    assert out[in_range].max() <= OUT_MAX_V, out[in_range].max()
