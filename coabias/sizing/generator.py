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
BIAS_V          = 0.70       # quiescent CS gate
# B at fs, 125 C runs about 1.3 times tt's; once VQBUF lost its offset, VQ
# sat higher there and eq. (6)'s B took the strongest drive past 1.00 V, so
# the design value at tt is held under this ceiling
B_CEILING_V     = 0.172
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
PFET_FINGER     = 5          # um, M2, MBP and MS
IBP             = 38.2e-6    # three units of the block's reference, as its nfet sink carries them at tt
MS_WIDTHS       = tuple(range(100, 1001, 50))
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

# top of OUT for the switch: VQ0 top, buffer offset, B at +10 %, section 4.3
TOP_VQ          = 0.748
SWITCH_CORNER   = Corner("sf", 1.35, -40, "low", "low")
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


def switch_task(corner, tag, width, current, v_top, vq, rl):
    deck = render("sizing_switch.sp.j2", header=model_header(corner), vdd=corner.vdd,
                  current=f"{current:.6g}", v_top=v_top, vq=vq, finger_w=PFET_FINGER, l=PFET_L,
                  fingers=round(width / PFET_FINGER), rl_model="1p41", rl_l=rl_model_l(rl_bar_length(rl)),
                  rs_nominal_ohm=f"{rl * RL_BARS:.6g}")
    return (f"switch/{tag}_w{width:g}", deck, ("drop_v", "leak_ua", "closed_ua"))


def branch_task(corner, tag, sizes, b_design, rail_shift=0.0):
    deck = render("sizing_branch.sp.j2", header=model_header(corner), vdd=corner.vdd, vq=BRANCH_VQ, data="branch.txt",
                  rail_shift=rail_shift,
                  b_design=b_design, ibp=f"{IBP:.6g}", finger_w=PFET_FINGER, l=PFET_L,
                  bp_fingers=sizes["bp_fingers"], m2_fingers=sizes["m2_fingers"],
                  ms_fingers=sizes["ms_fingers"], ms_replica=sizes["ms_replica"],
                  rl_model="1p41", rl_l=rl_model_l(sizes["rl_body"]), rl_bars=RL_BARS,
                  rs_nominal_ohm=f"{sizes['rl_ohm'] * RL_BARS:.6g}")
    return (f"branch/{tag}_bp{sizes['bp_fingers']}_shift{round(rail_shift * 1000)}", deck, ())


def branch_point(text, source):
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
    mbp, target, out, i2, m2d = np.array(rows).T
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
            "ms_drop_v": at(m2d) - at(out)}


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


def size_switch(runs, i2max, b_design, rl):
    v_top = TOP_VQ + 1.1 * b_design
    log = {}

    def drop(width):
        figures = runs.many({"closed": switch_task(SWITCH_CORNER, "sf_-40c_1.35v", width, i2max, v_top,
                                                   BRANCH_VQ, rl)})["closed"]
        log[width] = figures
        return {"sf_-40c_1.35v": figures["drop_v"]}

    width, _, _ = smallest_passing(MS_WIDTHS, drop, MS_DROP_MAX)
    leak = runs.many({"open": switch_task(LEAK_CORNER, "fs_125c_1.95v", width, i2max, v_top,
                                          BRANCH_VQ, rl)})["open"]["leak_ua"]
    if leak > MS_LEAK_MAX_UA:
        raise SizingError(f"MS of {width} um leaks {leak:.2f} uA open at fs, 125 C, over the "
                          f"{MS_LEAK_MAX_UA:g} uA of its budget")
    return width, log[width]["drop_v"], log[width]["closed_ua"], v_top, leak


def pfet_fingers(width):
    return max(1, round(width / PFET_FINGER))


def size_injection(runs, corners, b_design, rl, w3, ms_width):
    """MBP from IBP at M2's density, trimmed so that the settled B at tt is the design value."""
    m2_fingers = pfet_fingers(M2_RATIO * w3)
    i2max = b_design / rl
    bp_fingers = pfet_fingers(M2_RATIO * w3 * IBP / i2max)
    ms_fingers = pfet_fingers(ms_width)
    sizes = {"m2_fingers": m2_fingers, "ms_fingers": ms_fingers, "rl_body": rl_bar_length(rl), "rl_ohm": rl}
    tried = {}
    for _ in range(4):
        sizes["bp_fingers"] = bp_fingers
        sizes["ms_replica"] = max(1, round(ms_fingers * bp_fingers / m2_fingers))
        figures = branch_runs(runs, {"tt": branch_task(corners["tt"], "tt", sizes, b_design)})["tt"]
        tried[bp_fingers] = figures
        better = max(1, round(bp_fingers * figures["b_v"] / b_design))
        if better in tried:
            break
        bp_fingers = better
    bp_fingers = min(tried, key=lambda count: abs(tried[count]["b_v"] - b_design))
    sizes["bp_fingers"] = bp_fingers
    sizes["ms_replica"] = max(1, round(ms_fingers * bp_fingers / m2_fingers))
    spread = {name: branch_task(corner, name, sizes, b_design) for name, corner in corners.items()}
    spread["tt_rail_up"] = branch_task(corners["tt"], "tt", sizes, b_design, SLOPE_SHIFT)
    figures = branch_runs(runs, spread)
    figures["tt_rail_up"]["b_v"] -= SLOPE_SHIFT
    return sizes, figures


def branch_runs(runs, tasks):
    runs.many(tasks)
    figures = {}
    for key, (sub, _, _) in tasks.items():
        path = runs.folder / sub / "branch.txt"
        figures[key] = branch_point(path.read_text() if path.is_file() else "", str(path))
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


def design_b(b_eq6, low, high, ceiling=None):
    """Eq. (6) value clipped to the window, the design value held under the ceiling, whether it was
    clipped, and the note that says how it was moved."""
    b_window, clipped = clip(float(b_eq6), low, high)
    b_design = b_window if ceiling is None else min(b_window, ceiling)
    note = f" (clipped to the specification's window of {low:g} V to {high:g} V)" if clipped else ""
    if b_design < b_window:
        note += f" (held at the ceiling of {ceiling:g} V for the top of the output)"
    return b_window, b_design, clipped, note


def b_report(b_eq6, low, high, measured=None, ceiling=None):
    """Eq. (6) value, design value and the measured amplitude at the spacing, case DR7."""
    _, b_design, _, note = design_b(b_eq6, low, high, ceiling)
    lines = [f"eq. (6) at tt {b_eq6:.4f} V, design b_v {b_design:.4f} V{note}"]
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
    runs = Runs(folder, jobs)

    # driver and eq. (6)
    point, table, curves = driver_coefficients(runs, corners)
    nominal = table["tt"]
    if nominal["b_eq6"] is None:
        raise SizingError(f"tt at {point:.3f} V: {nominal['refused']}")
    b_window, b_design, clipped, _ = design_b(nominal["b_eq6"], low, high, B_CEILING_V)
    report(f"driver coefficients at {point:.3f} V (run {folder}/transfer)")
    for name, row in table.items():
        shown = f"{row['b_eq6']:.4f} V" if row["b_eq6"] is not None else f"refused: {row['refused']}"
        report(f"  {name:<4} G1 {row['g1']:+.4e}  G2 {row['g2']:+.4e}  G3 {row['g3']:+.4e}  eq.6 {shown}")

    # RL from the rail's sink budget at eq. (6)'s B, M3 and its unit finger
    # from the fall; a B held under its ceiling sinks less through the same RL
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
    ms_width, ms_drop, ms_current, v_top, ms_leak = size_switch(runs, i2max, b_design, rl)
    report(f"MS {ms_width} um: drop {ms_drop * 1000:.1f} mV at {ms_current:.0f} uA, OUT at {v_top:.3f} V, "
           f"sf, -40 C, 1.35 V; open leakage {ms_leak:.2f} uA at fs, 125 C, 1.95 V (run {folder}/switch)")
    sizes, spread = size_injection(runs, corners, b_design, rl, w3, ms_width)
    report(f"M2 {sizes['m2_fingers']} fingers, MBP {sizes['bp_fingers']} fingers of {PFET_FINGER} um at "
           f"L = {PFET_L:g} um (run {folder}/branch)")
    for name, figures in spread.items():
        report(f"  {name:<14} B {figures['b_v']:.4f} V  I2 {figures['i2_ua']:.1f} uA  "
               f"MS drop {figures['ms_drop_v'] * 1000:.1f} mV")
    slope = (spread["tt"]["i2_ua"] - spread["tt_rail_up"]["i2_ua"]) / spread["tt"]["i2_ua"] / SLOPE_SHIFT * 0.1
    report(f"M2 loses {slope * 100:.2f} % of I2 for every 100 mV that OUT rises above the replica level, tt")

    w2 = sizes["m2_fingers"] * PFET_FINGER
    wbp = sizes["bp_fingers"] * PFET_FINGER
    design = {
        "design": {
            "bias_v": BIAS_V,
            "evaluation_v": round(point, 4),
            "r": SECOND_TONE,
            "b_eq6_v": round(nominal["b_eq6"], 4),
            "b_v": round(b_design, 4),
            "b_clipped": clipped,
            "b_branch_tt_v": round(spread["tt"]["b_v"], 4),
            "i2max_ua": round(spread["tt"]["i2_ua"], 1),
            "ibp_ua": IBP * 1e6,
            "fall_worst_ns": round(worst_fall, 2),
            "fall_worst_corner": worst_corner,
            "one_finger_fall_ns": round(min(fault.values()), 2),
            "ms_drop_mv": round(ms_drop * 1000, 1),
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
        "MS": {"model": "pfet_01v8_lvt", "w": ms_width, "l": PFET_L, "finger_w": PFET_FINGER,
               "nf": sizes["ms_fingers"]},
    }
    measured = measure_block(runs, design)
    for line in b_report(nominal["b_eq6"], low, high, measured, B_CEILING_V):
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
