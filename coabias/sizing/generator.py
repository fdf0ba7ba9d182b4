# ----------------------------------------------------------------------------
# generator.py    classd_bias sizing generator, writes the sizes file
# ----------------------------------------------------------------------------
import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from coabias.blocks import classd_bias
from coabias.layout.resistor import BODY_L_ADD, HEAD_OHM_UM, HEAD_WIDTH_ADD, MAGIC_L_ADD, SHEET_OHM
from coabias.post.twotone import spectrum_ratio
from coabias.post.waveform import read_numbers, read_waveform
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, model_header, run
from coabias.templates import render

from .coefficients import (SECOND_TONE, STEP_V, SizingError, clip, coefficients, eq6, evaluation_point, fit_at,
                           read_curve)
from .driver import driver_values
from .search import first_failing, grid_up, smallest_passing, worst

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "classd_bias.limits.toml"
SIZES  = ROOT / "coabias" / "blocks" / "classd_bias_sizes.toml"
COMMAND = "build/venv/bin/python -m coabias.sizing.generator"

# ----------------------------------------------------------------------------
# Design constants
# ----------------------------------------------------------------------------
BIAS_V          = 0.70       # quiescent CS gate, the nominal VQ0

# beta = B / VQ0 from both ends of the window, architecture section 4.3: the
# top of OUT with VQ at the top of its budget, and B with VQ at the bottom
VQ_BUDGET_V     = 0.072      # section 4.1, worst case with mismatch
DRAIN_TERMS     = 0.02       # the mirror's drain terms, either way
EXTRACTION_V    = 0.010      # kept under vout_max for extraction
KICK_V          = 0.010      # kept under vout_max for the kick of the switch
NOMINAL_TONE_V  = 0.20
SWEEP           = (0.30, 1.30)

I2MAX_CEILING   = 600e-6     # continuous sink of the VQ rail, section 3.3
RL_GRID         = 10         # ohm
RL_BAR_W        = 1.41       # um, res_high_po
RL_BARS         = 4

W3_WIDTHS       = tuple(range(160, 481, 40))   # um, up to the area ceiling
M3_L            = 0.35
SEARCH_FINGER   = 5          # um, finger of M3 while W3 is searched
UNIT_FINGERS    = (10, 8, 5, 4, 2)
FAULT_MARGIN_NS = 0.5        # one finger must fall this much slower than the limit
M2_RATIO        = 8          # W2 = 8 W3

PFET_L          = 1.0
PFET_FINGER     = 5          # um, M2 and MBP
IBP             = 38.2e-6    # three units of the block's reference, as its nfet sink carries them at tt

# MS switches M2's source; its gate charge scales with L squared at a given
# drop, its leakage rises steeply below L = 0.5 um
MS_L            = 0.5
MS_FINGER       = 2.5
MS_WIDTHS       = tuple(range(40, 401, 10))
MS_DROP_MAX     = 0.100
MS_LEAK_MAX_UA  = 10.0       # current budget, section 4.5

# fall of case SR2: rail at the top of the vq window, 1 pF of wiring, 25 ohm
FALL_VQ         = 0.78
FALL_WIRE       = "1p"
FALL_RAIL_OHM   = 25
FALL_LOAD       = "20p"
FALL_CORNERS    = {"fs_-40c_1.35v": Corner("fs", 1.35, -40, "high", "high"),
                   "ss_-40c_1.35v": Corner("ss", 1.35, -40, "high", "high")}
FAULT_VQ        = 0.70       # the block's own level, where one finger is strongest

# MS's drop is held at the low supply over every process with res low and
# high, at both temperature ends: sf, -40 C carries the most current, the
# hot corners the least mobility
SWITCH_CORNERS  = {f"{process}_{res}_{temp}c": Corner(process, 1.35, temp, res, res)
                   for process in ("tt", "ss", "ff", "sf", "fs") for res in ("low", "high") for temp in (-40, 125)}
LEAK_CORNER     = Corner("fs", 1.95, 125, "high", "high")
BRANCH_VQ       = 0.70
MEASURE_SPACING = 5e6        # two-tone run of the sized block, case DR7
SLOPE_SHIFT     = 0.05       # rail moved up against the replica, for M2's slope


# ----------------------------------------------------------------------------
# Limits and corners
# ----------------------------------------------------------------------------

def load_limits(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the limits {path}: {error}") from None


def spec_row(limits, name):
    for row in limits.get("spec", []):
        if row.get("name") == name:
            return row
    raise SizingError(f"the limits hold no row {name}")


def locked_corners(limits):
    corners = {}
    for entry in limits.get("corner", []):
        corners[entry["name"]] = Corner(entry["process"], entry["vdd"], entry["temp"],
                                        entry.get("res", "nom"), entry.get("cap", "nom"))
    if "tt" not in corners:
        raise SizingError("the limits have no tt corner")
    return corners


def corner_by_name(corners, name):
    if name not in corners:
        raise SizingError(f"unknown corner {name!r}; the limits name {', '.join(corners)}")
    return corners[name]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runs:
    """ngspice runs in their own folders, at most jobs at a time."""

    def __init__(self, folder, jobs):
        self.folder = Path(folder)
        self.jobs = max(1, jobs)

    def many(self, tasks):
        """tasks: {key: (subfolder, deck, expected figures)} -> {key: figures}."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {key: pool.submit(run, deck, self.folder / sub, expect)
                       for key, (sub, deck, expect) in tasks.items()}
            return {key: future.result() for key, future in futures.items()}


def rl_bar_length(rl_ohm, bars=RL_BARS, width=RL_BAR_W):
    """Drawn body length, um, of bars in parallel that give rl_ohm at nominal."""
    per_bar = rl_ohm * bars
    heads = HEAD_OHM_UM / (width + HEAD_WIDTH_ADD)
    length = (per_bar - heads) * width / SHEET_OHM - BODY_L_ADD
    if length <= 0:
        raise SizingError(f"{rl_ohm:g} ohm is too low for {bars} bars of {width:g} um")
    return round(length, 2)


def rl_model_l(body_um):
    return round(body_um + MAGIC_L_ADD / 1000, 3)


def transfer_task(corner, tag):
    values = driver_values()
    deck = render("bench_transfer.sp.j2", header=model_header(corner), driver=values, vdd=corner.vdd,
                  bias=BIAS_V, start=SWEEP[0], stop=SWEEP[1], step=STEP_V, data="curve.txt")
    return (f"transfer/{tag}", deck, ("iq_a",))


def fall_task(corner, tag, width, finger, rl, vq, wire, inject):
    body = rl_bar_length(rl)
    fingers = round(width / finger)
    deck = render("sizing_fall.sp.j2", header=model_header(corner), vdd=corner.vdd, vq=vq,
                  rail_ohm=FALL_RAIL_OHM, rl_model="1p41", rl_l=rl_model_l(body), rl_bars=RL_BARS,
                  cload=FALL_LOAD, cwire=wire, inject=f"{inject:.6g}", start="60n", stop="560n",
                  fingers=fingers, finger_w=finger, l=M3_L)
    return (f"fall/{tag}_w{width:g}_f{finger:g}_rl{rl:g}_vq{round(vq * 1000)}", deck, ("t90_10_ns",))


def replica_fingers(ms_width, bp_fingers, m2_fingers):
    """MSR: MS scaled by MBP to M2, in fingers near MS's own, so that its drop at IBP is MS's at I2."""
    width = ms_width * bp_fingers / m2_fingers
    count = max(1, round(width / MS_FINGER))
    finger = round(width / count, 2)
    if finger < 0.42:
        raise SizingError(f"MSR of {width:.3f} um is under the kit's least width")
    return finger, count


def switch_task(corner, tag, width, current, vq, rl, bp_fingers, m2_fingers):
    msr_finger, msr_count = replica_fingers(width, bp_fingers, m2_fingers)
    deck = render("sizing_switch.sp.j2", header=model_header(corner), vdd=corner.vdd,
                  current=f"{current:.6g}", vq=vq, ms_finger=MS_FINGER, ms_l=MS_L,
                  ms_fingers=round(width / MS_FINGER), msr_finger=msr_finger, msr_fingers=msr_count,
                  finger_w=PFET_FINGER, l=PFET_L, bp_fingers=bp_fingers, m2_fingers=m2_fingers,
                  ibp=f"{IBP:.6g}", rl_model="1p41", rl_l=rl_model_l(rl_bar_length(rl)),
                  rs_nominal_ohm=f"{rl * RL_BARS:.6g}")
    return (f"switch/{tag}_w{width:g}", deck, ("drop_v", "leak_ua", "closed_ua"))


def branch_task(corner, tag, sizes, b_design, rail_shift=0.0):
    msr_finger, msr_count = replica_fingers(sizes["ms_width"], sizes["bp_fingers"], sizes["m2_fingers"])
    deck = render("sizing_branch.sp.j2", header=model_header(corner), vdd=corner.vdd, vq=BRANCH_VQ, data="branch.txt",
                  rail_shift=rail_shift,
                  b_design=b_design, ibp=f"{IBP:.6g}", finger_w=PFET_FINGER, l=PFET_L,
                  bp_fingers=sizes["bp_fingers"], m2_fingers=sizes["m2_fingers"],
                  ms_finger=MS_FINGER, ms_l=MS_L, ms_fingers=round(sizes["ms_width"] / MS_FINGER),
                  msr_finger=msr_finger, msr_fingers=msr_count,
                  rl_model="1p41", rl_l=rl_model_l(sizes["rl_body"]), rl_bars=RL_BARS,
                  rs_nominal_ohm=f"{sizes['rl_ohm'] * RL_BARS:.6g}")
    return (f"branch/{tag}_bp{sizes['bp_fingers']}_shift{round(rail_shift * 1000)}", deck, ())


def branch_point(text, source, vdd):
    """Figures of the branch where MBP carries its share of the reference, read from the VBP sweep."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise SizingError(f"{source} line {number} is not numeric") from None
        if len(values) != 10:
            raise SizingError(f"{source} line {number} does not hold the five swept columns")
        rows.append(values[1::2])
    if not rows:
        raise SizingError(f"{source} is empty")
    mbp, target, out, i2, m2s = np.array(rows).T
    error = mbp - target
    crossing = np.nonzero((error[:-1] < 0) & (error[1:] >= 0))[0]
    if len(crossing) == 0:
        raise SizingError(f"{source}: MBP never carries IBP over the sweep of VBP")
    k = crossing[0]
    share = -error[k] / (error[k + 1] - error[k])

    def at(column):
        return float(column[k] + share * (column[k + 1] - column[k]))
    vq = BRANCH_VQ
    return {"b_v": at(out) - vq, "i2_ua": at(i2) * 1e6, "ibp_ua": at(target) * 1e6,
            "ms_drop_v": vdd - at(m2s)}


# ----------------------------------------------------------------------------
# Sizing steps
# ----------------------------------------------------------------------------

def driver_coefficients(runs, corners):
    tasks = {name: transfer_task(corner, name) for name, corner in corners.items()}
    runs.many(tasks)
    point = evaluation_point(BIAS_V, NOMINAL_TONE_V)
    table = {}
    curves = {}
    for name in corners:
        path = runs.folder / tasks[name][0] / "curve.txt"
        voltage, current = read_curve(path.read_text() if path.is_file() else "", str(path))
        curves[name] = (voltage, current)
        g1, g2, g3 = fit_at(voltage, current, point)
        try:
            value, refusal = eq6(g2, g3), None
        except SizingError as error:
            value, refusal = None, str(error)
        table[name] = {"g1": g1, "g2": g2, "g3": g3, "b_eq6": value, "refused": refusal}
    return point, table, curves


def fall_figures(runs, width, finger, rl, vq, wire, inject):
    tasks = {name: fall_task(corner, name, width, finger, rl, vq, wire, inject)
             for name, corner in FALL_CORNERS.items()}
    return {name: figures["t90_10_ns"] for name, figures in runs.many(tasks).items()}


def size_fall(runs, limit, rl, b_design):
    inject = b_design / rl
    log = []

    def pessimistic(width, finger=SEARCH_FINGER):
        figures = fall_figures(runs, width, finger, rl, FALL_VQ, FALL_WIRE, inject)
        log.append((f"W3 {width:>4g} um, fingers of {finger:g} um, rail {FALL_VQ:.2f} V, 1 pF", figures))
        return figures

    w3, _, _ = smallest_passing(W3_WIDTHS, pessimistic, limit)

    def one_finger(finger):
        figures = fall_figures(runs, finger, finger, rl, FAULT_VQ, "0", inject)
        log.append((f"one finger of {finger:g} um, rail {FAULT_VQ:.2f} V, no wiring", figures))
        return figures

    dividing = [finger for finger in UNIT_FINGERS if w3 % finger == 0]
    unit, fault, _ = first_failing(dividing, one_finger, limit + FAULT_MARGIN_NS)

    # the chosen finger may differ from the search finger, so the width is held again with it
    later = [width for width in W3_WIDTHS if width >= w3 and width % unit == 0]
    w3, figures, _ = smallest_passing(later, lambda width: pessimistic(width, unit), limit)

    # the same M3 at the block's own level, for the margin the rows will see
    own = fall_figures(runs, w3, unit, rl, FAULT_VQ, "0", inject)
    log.append((f"W3 {w3:>4g} um, fingers of {unit:g} um, rail {FAULT_VQ:.2f} V, no wiring", own))
    return w3, unit, figures, fault, log


def size_switch(runs, i2max, rl, bp_fingers, m2_fingers):
    """Smallest MS whose drop at I2MAX holds at every switch corner; its leakage into OUT through
    M2 when open, at fs, 125 C, 1.95 V, must stay in its budget."""
    log = {}

    def drop(width):
        tasks = {name: switch_task(corner, name, width, i2max, BRANCH_VQ, rl, bp_fingers, m2_fingers)
                 for name, corner in SWITCH_CORNERS.items()}
        log[width] = runs.many(tasks)
        return {name: figures["drop_v"] for name, figures in log[width].items()}

    width, drops, _ = smallest_passing(MS_WIDTHS, drop, MS_DROP_MAX)
    corner, value = worst(drops)
    leak = runs.many({"open": switch_task(LEAK_CORNER, "fs_125c_1.95v", width, i2max, BRANCH_VQ, rl,
                                          bp_fingers, m2_fingers)})["open"]["leak_ua"]
    if leak > MS_LEAK_MAX_UA:
        raise SizingError(f"MS of {width} um leaks {leak:.2f} uA into OUT open at fs, 125 C, over the "
                          f"{MS_LEAK_MAX_UA:g} uA of its budget")
    return width, value, log[width][corner]["closed_ua"], corner, leak


def pfet_fingers(width):
    return max(1, round(width / PFET_FINGER))


def injection_start(b_design, rl, w3):
    """M2's fingers, and MBP's from IBP at M2's density."""
    m2_fingers = pfet_fingers(M2_RATIO * w3)
    return m2_fingers, pfet_fingers(M2_RATIO * w3 * IBP / (b_design / rl))


def pick_trim(tried, b_design, side=None):
    """MBP's finger count whose B is nearest the design value; side "under" keeps B at or under it
    and "over" at or over it, where one of the tried counts does."""
    if not tried:
        raise SizingError("no MBP finger count was tried")
    allowed = {count: figures for count, figures in tried.items()
               if side is None or (side == "under" and figures["b_v"] <= b_design)
               or (side == "over" and figures["b_v"] >= b_design)}
    pool = allowed or tried
    return min(pool, key=lambda count: abs(pool[count]["b_v"] - b_design))


def size_injection(runs, corners, b_design, rl, w3, ms_width, side=None):
    """MBP trimmed from its start so that the settled B at tt is the design value, on the side of
    it that the binding end of beta asks for; MSR follows."""
    m2_fingers, bp_fingers = injection_start(b_design, rl, w3)
    sizes = {"m2_fingers": m2_fingers, "ms_width": ms_width, "rl_body": rl_bar_length(rl), "rl_ohm": rl}
    tried = {}

    def branch(count):
        sizes["bp_fingers"] = count
        tried[count] = branch_runs(runs, {"tt": branch_task(corners["tt"], "tt", sizes, b_design)},
                                   corners["tt"].vdd)["tt"]
    for _ in range(4):
        branch(bp_fingers)
        better = max(1, round(bp_fingers * tried[bp_fingers]["b_v"] / b_design))
        if better in tried:
            break
        bp_fingers = better
    # more fingers of MBP lower B; the neighbour on the asked side is tried as well
    nearest = pick_trim(tried, b_design)
    neighbour = nearest + (1 if side == "under" else -1 if side == "over" else 0)
    if side and neighbour >= 1 and neighbour not in tried:
        branch(neighbour)
    bp_fingers = pick_trim(tried, b_design, side)
    sizes["bp_fingers"] = bp_fingers
    spread = {name: branch_task(corner, name, sizes, b_design) for name, corner in corners.items()}
    spread["tt_rail_up"] = branch_task(corners["tt"], "tt", sizes, b_design, SLOPE_SHIFT)
    supplies = {name: corner.vdd for name, corner in corners.items()}
    supplies["tt_rail_up"] = corners["tt"].vdd
    figures = branch_runs(runs, spread, supplies)
    figures["tt_rail_up"]["b_v"] -= SLOPE_SHIFT
    return sizes, figures


def branch_runs(runs, tasks, supplies):
    """supplies: one VDD for every task, or {key: VDD}."""
    runs.many(tasks)
    figures = {}
    for key, (sub, _, _) in tasks.items():
        path = runs.folder / sub / "branch.txt"
        vdd = supplies[key] if isinstance(supplies, dict) else supplies
        figures[key] = branch_point(path.read_text() if path.is_file() else "", str(path), vdd)
    return figures


# ----------------------------------------------------------------------------
# Sizes file and report
# ----------------------------------------------------------------------------

def sizes_text(design):
    lines = [
        "# " + "-" * 76,
        "# classd_bias_sizes.toml    sizes of classd_bias, generated",
        "# " + "-" * 76,
        f"# Generated by {COMMAND}; make does not rewrite it.",
        "",
    ]
    for section, values in design.items():
        lines.append(f"[{section}]")
        width = max(len(key) for key in values)
        for key, value in values.items():
            if isinstance(value, str):
                text = f'"{value}"'
            elif isinstance(value, bool):
                text = "true" if value else "false"
            elif isinstance(value, int):
                text = str(value)
            else:
                text = f"{value:.6g}"
            lines.append(f"{key:<{width}} = {text}")
        lines.append("")
    return "\n".join(lines)


def beta_window(vq0, budget, drain, top, floor):
    """Least and greatest beta = B / VQ0: B at or over floor with VQ at the bottom of its budget
    and the drain terms against it, and OUT's top at or under top with VQ at the top of its budget
    and the terms for it, architecture section 4.3."""
    low_vq, high_vq = vq0 - budget, vq0 + budget
    if low_vq <= 0 or drain >= 1:
        raise SizingError(f"a VQ budget of {budget:g} V around {vq0:g} V with drain terms of {drain:g} leaves "
                          f"no positive B")
    least = floor / (low_vq * (1 - drain))
    greatest = (top / high_vq - 1) / (1 + drain)
    if least > greatest:
        raise SizingError(f"no beta holds both ends of the window: B of at least {floor:g} V with VQ at "
                          f"{low_vq:.3f} V needs beta of at least {least:.4f}, and a top of at most {top:.3f} V "
                          f"with VQ at {high_vq:.3f} V allows at most {greatest:.4f}")
    return least, greatest


def design_b(b_eq6, vq0, least, greatest):
    """Eq. (6)'s beta held inside the window: the design beta, the design B at VQ0, and the note
    that says how it was moved."""
    wanted = b_eq6 / vq0
    beta = min(max(wanted, least), greatest)
    note = ""
    if beta < wanted:
        note = f" (held at the greatest beta {greatest:.4f}, set by the top of the output)"
    elif beta > wanted:
        note = f" (raised to the least beta {least:.4f}, set by the floor of B)"
    return beta, beta * vq0, note


def b_report(b_eq6, vq0, least, greatest, measured=None):
    """beta from both ends, the design B beside eq. (6) with the shortfall, and the measured
    amplitude at the spacing, case DR7."""
    beta, b_design, note = design_b(b_eq6, vq0, least, greatest)
    short = b_eq6 - b_design
    lines = [f"beta from both ends of the window {least:.4f} to {greatest:.4f}; design beta {beta:.4f}{note}",
             f"design b_v {b_design:.4f} V at VQ0 {vq0:g} V against eq. (6) at tt {b_eq6:.4f} V (beta "
             f"{b_eq6 / vq0:.4f}): " + (f"{short:.4f} V short of eq. (6)" if short > 0
                                       else f"{-short:.4f} V over eq. (6)" if short < 0 else "as eq. (6)")]
    if measured is None:
        lines.append("measured amplitude at the spacing: not measured")
    else:
        lines.append(f"measured at tt, two 0.20 V tones {MEASURE_SPACING / 1e6:g} MHz apart: b_v "
                     f"{measured['b_v']:.4f} V, amplitude at the spacing {measured['amp_df_v']:.4f} V, "
                     f"r {measured['r']:.3f}; the amplitude falls {b_eq6 - measured['amp_df_v']:.4f} V short "
                     f"of eq. (6)")
    return lines


def measure_block(runs, design):
    """Two-tone run of the block drawn with these sizes, at tt."""
    folder = runs.folder / "block"
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "sizes.toml"
    sizes_path.write_text(sizes_text(design))
    netlist = classd_bias.schematic(path=sizes_path)
    deck = standalone(classd_bias.bench("twotone"), Corner(), netlist,
                      f"tone_v={NOMINAL_TONE_V} spacing_hz={MEASURE_SPACING:g} cload=20p")
    figures = run(deck, folder / "twotone", expect=("b_v",))
    start, stop, spacing = read_numbers(folder / "twotone" / "window.txt", 3)
    time, value = read_waveform(folder / "twotone" / "out.txt")
    amplitude, _, ratio = spectrum_ratio(time, value, start, stop, spacing)
    return {"b_v": figures["b_v"], "amp_df_v": amplitude, "r": ratio}


def generate(folder, jobs, report=print):
    limits = load_limits()
    corners = locked_corners(limits)
    low, high = spec_row(limits, "b_swing")["min"], spec_row(limits, "b_swing")["max"]
    fall_limit = spec_row(limits, "fall")["max"]
    top = spec_row(limits, "vout_max")["max"] - EXTRACTION_V - KICK_V
    least, greatest = beta_window(BIAS_V, VQ_BUDGET_V, DRAIN_TERMS, top, low)
    runs = Runs(folder, jobs)

    # driver and eq. (6)
    point, table, curves = driver_coefficients(runs, corners)
    nominal = table["tt"]
    if nominal["b_eq6"] is None:
        raise SizingError(f"tt at {point:.3f} V: {nominal['refused']}")
    b_window, clipped = clip(float(nominal["b_eq6"]), low, high)
    beta, b_design, _ = design_b(nominal["b_eq6"], BIAS_V, least, greatest)
    if not low <= b_design <= high:
        raise SizingError(f"the design B of {b_design:.4f} V is outside the specification's {low:g} V to {high:g} V")
    report(f"driver coefficients at {point:.3f} V (run {folder}/transfer)")
    for name, row in table.items():
        shown = f"{row['b_eq6']:.4f} V" if row["b_eq6"] is not None else f"refused: {row['refused']}"
        report(f"  {name:<4} G1 {row['g1']:+.4e}  G2 {row['g2']:+.4e}  G3 {row['g3']:+.4e}  eq.6 {shown}")

    # RL from the rail's sink budget at eq. (6)'s B, M3 and its unit finger
    # from the fall; a B held by beta sinks less through the same RL
    rl = grid_up(b_window / I2MAX_CEILING, RL_GRID)
    w3, unit, fall, fault, fall_log = size_fall(runs, fall_limit, rl, b_design)
    worst_corner, worst_fall = worst(fall)
    report(f"RL {rl} ohm, W3 {w3} um in {w3 // unit} fingers of {unit} um (run {folder}/fall)")
    for label, figures in fall_log:
        shown = "  ".join(f"{name} {value:.2f} ns" for name, value in figures.items())
        report(f"  {label}: {shown}")
    report(f"worst fall {worst_fall:.2f} ns at {worst_corner}; one finger falls in "
           + ", ".join(f"{value:.2f} ns at {name}" for name, value in fault.items()))

    # switch and injection mirror
    i2max = b_design / rl
    m2_start, bp_start = injection_start(b_design, rl, w3)
    ms_width, ms_drop, ms_current, ms_corner, ms_leak = size_switch(runs, i2max, rl, bp_start, m2_start)
    report(f"MS {ms_width} um at L = {MS_L:g} um: drop at most {ms_drop * 1000:.1f} mV at {ms_current:.0f} uA "
           f"({ms_corner}, 1.35 V) over {len(SWITCH_CORNERS)} corners with res low and high at -40 C and 125 C; open, "
           f"M2 passes {ms_leak:.2f} uA into OUT at fs, 125 C, 1.95 V (run {folder}/switch)")
    side = "under" if beta == greatest else "over" if beta == least else None
    sizes, spread = size_injection(runs, corners, b_design, rl, w3, ms_width, side)
    report(f"M2 {sizes['m2_fingers']} fingers, MBP {sizes['bp_fingers']} fingers of {PFET_FINGER} um at "
           f"L = {PFET_L:g} um (run {folder}/branch)")
    for name, figures in spread.items():
        report(f"  {name:<14} B {figures['b_v']:.4f} V  I2 {figures['i2_ua']:.1f} uA  "
               f"MS drop {figures['ms_drop_v'] * 1000:.1f} mV")
    slope = (spread["tt"]["i2_ua"] - spread["tt_rail_up"]["i2_ua"]) / spread["tt"]["i2_ua"] / SLOPE_SHIFT * 0.1
    report(f"M2 loses {slope * 100:.2f} % of I2 for every 100 mV that OUT rises above the replica level, tt")

    w2 = sizes["m2_fingers"] * PFET_FINGER
    wbp = sizes["bp_fingers"] * PFET_FINGER
    msr_finger, msr_count = replica_fingers(ms_width, sizes["bp_fingers"], sizes["m2_fingers"])
    design = {
        "design": {
            "bias_v": BIAS_V,
            "evaluation_v": round(point, 4),
            "r": SECOND_TONE,
            "b_eq6_v": round(nominal["b_eq6"], 4),
            "b_eq6_clipped": clipped,
            "vq_budget_v": VQ_BUDGET_V,
            "drain_terms": DRAIN_TERMS,
            "top_v": round(top, 4),
            "beta_least": round(least, 4),
            "beta_greatest": round(greatest, 4),
            "beta": round(beta, 4),
            "b_v": round(b_design, 4),
            "b_shortfall_v": round(nominal["b_eq6"] - b_design, 4),
            "b_branch_tt_v": round(spread["tt"]["b_v"], 4),
            "i2max_ua": round(spread["tt"]["i2_ua"], 1),
            "ibp_ua": IBP * 1e6,
            "fall_worst_ns": round(worst_fall, 2),
            "fall_worst_corner": worst_corner,
            "one_finger_fall_ns": round(min(fault.values()), 2),
            "ms_drop_mv": round(ms_drop * 1000, 1),
            "ms_drop_corner": ms_corner,
            "ms_leak_ua": round(ms_leak, 2),
            "m2_slope_pct_per_100mv": round(slope * 100, 2),
        },
        "RL": {"model": "res_high_po_1p41", "bars": RL_BARS, "bar_w": RL_BAR_W,
               "bar_l": rl_bar_length(rl), "ohm": rl},
        "M3": {"model": "nfet_01v8_lvt", "w": w3, "l": M3_L, "finger_w": unit, "nf": w3 // unit},
        "M2": {"model": "pfet_01v8_lvt", "w": w2, "l": PFET_L, "finger_w": PFET_FINGER,
               "nf": sizes["m2_fingers"]},
        "MBP": {"model": "pfet_01v8_lvt", "w": wbp, "l": PFET_L, "finger_w": PFET_FINGER,
                "nf": sizes["bp_fingers"]},
        "MS": {"model": "pfet_01v8_lvt", "w": ms_width, "l": MS_L, "finger_w": MS_FINGER,
               "nf": round(ms_width / MS_FINGER)},
        "MSR": {"model": "pfet_01v8_lvt", "w": round(msr_finger * msr_count, 2), "l": MS_L, "finger_w": msr_finger,
                "nf": msr_count},
    }
    measured = measure_block(runs, design)
    for line in b_report(nominal["b_eq6"], BIAS_V, least, greatest, measured):
        report(line)
    design["design"]["measured_b_v"] = round(measured["b_v"], 4)
    design["design"]["measured_amp_df_v"] = round(measured["amp_df_v"], 4)
    design["design"]["measured_r"] = round(measured["r"], 3)
    return design, table, curves


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coabias.sizing.generator")
    parser.add_argument("--run", default="build/sizing", help="folder of the runs")
    parser.add_argument("--out", default=str(SIZES), help="sizes file to write")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("COABIAS_JOBS", "2")))
    args = parser.parse_args(argv)
    lines = []

    def report(line):
        print(line)
        lines.append(line)
    try:
        design, table, curves = generate(Path(args.run), args.jobs, report)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    (Path(args.run) / "report.txt").write_text("\n".join(lines) + "\n")
    Path(args.out).write_text(sizes_text(design))
    voltage, current = curves["tt"]
    rows = coefficients(voltage, current)
    np.savetxt(Path(args.run) / "coefficients_tt.txt", rows, header="vgs_v g1 g2 g3")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
