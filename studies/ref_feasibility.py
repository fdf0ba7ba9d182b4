# ----------------------------------------------------------------------------
# ref_feasibility.py    classd_bias reference core over corners and mismatch
# ----------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from coabias.blocks import classd_bias
from coabias.post import loopgain
from coabias.sim.netlist import break_gates
from coabias.sim.ngspice import PROCESSES, Corner, model_header, run
from coabias.templates import environment, render

RUN = Path("build/studies/ref_feasibility")
JOBS = 8
SUPPLIES = (1.35, 1.95)
TEMPERATURES = (-40, 27, 125)
SPREADS = ("low", "nom", "high")
SAMPLES = 40
TYPICAL = Corner("tt", 1.5, 27)

# budget of architecture section 4.1, V
BUDGET = {"spread": 0.045, "supply": 0.005, "mismatch": 0.015}

AMPLIFIER = re.compile(r"^X(CA|CB|CPA|CPB|CT|CTD|CTB|CPC|RCA|RCB)\d*\s", re.M)
DEGENERATION = re.compile(r"^XRD[ABR]\d+\s.*\n", re.M)
PEDESTAL = re.compile(r"^XRP\d+\s.*\n", re.M)
PAIR_B = re.compile(r"^(XMB\d* ref_b) ref_b ", re.M)

VARIANTS = {
    "mirror": "gates of MA and MB tied, PB a diode on MB's drain, no amplifier, no pedestal (case DR24)",
    "plan": "gates of MA and MB tied, drains held by the amplifier on the pfet gates (plan 3.3)",
    "built": "MA and MB each a diode, drains held by the amplifier on the pfet gates (as built)",
}


def changed(pattern, replacement, text):
    """A substitution that must apply: a variant that silently equals the built core is no variant."""
    text, count = pattern.subn(replacement, text)
    if count == 0:
        raise RuntimeError(f"variant edit {pattern.pattern!r} found nothing in the reference netlist")
    return text


def core_netlist(variant):
    """The reference core and unit-current loop as a subcircuit, in one of the variants."""
    parts = environment.get_template("classd_parts.j2").module
    sizes, _ = classd_bias.sizes()
    text = str(parts.core(sizes))
    if variant in ("mirror", "plan"):
        text = changed(PAIR_B, r"\1 ref_a ", text)
    text += "\n" + str(parts.unit_current(sizes))
    if variant == "mirror":
        text = changed(AMPLIFIER, "* ", text)
        text = changed(PEDESTAL, "", text).replace(" ref_p ", " VSS ").replace("ref_p\n", "VSS\n")
        text = changed(DEGENERATION, "", text)
        for source in ("ref_sa", "ref_sb", "ref_sr"):
            text = text.replace(f" {source} ", " VDD ")
        text = re.sub(r"(?<=\s)pc(?=\s|$)", "ref_b", text, flags=re.M)
    return ".subckt ref_core VDD VSS VQ0 pg\n" + text + "\n.ends ref_core\n"


def corners():
    return [Corner(process, vdd, temp, spread, spread)
            for process in PROCESSES for spread in SPREADS for vdd in SUPPLIES for temp in TEMPERATURES]


def dc_run(variant, corner, netlist, mismatch=False, seed=None):
    header = model_header(corner, mismatch) + (f".option seed={seed}\n" if seed else "")
    deck = render("study_ref_core.sp.j2", variant=variant, header=header, netlist=netlist, ports="",
                  probe="", control="")
    folder = RUN / variant / ("mismatch" if mismatch else "dc") / (f"{seed}" if seed else corner.name)
    return run(deck, folder, expect=("vq0_v", "vr_v", "ref_ua", "split_mv"))


LOOP_CONTROL = """alterparam inj=0
reset
ac dec 40 10 1e9
let tv = -v(lgy) / v(lgx)
wrdata tv.txt tv
alterparam inj=1
reset
ac dec 40 10 1e9
let ti = i(vlg) / (1 - i(vlg))
wrdata ti.txt ti"""
LOOP_PROBE = ".param inj=0\nVlg lgx lgy dc 0 ac {1-inj}\nIlg 0 lgx dc 0 ac {inj}"


def loop_run(variant, corner, netlist):
    broken, _ = break_gates(netlist, "ref_core", "pc", "lg_load")
    deck = render("study_ref_core.sp.j2", variant=variant, header=model_header(corner), netlist=broken,
                  ports="lgx lgy", probe=LOOP_PROBE, control=LOOP_CONTROL)
    folder = RUN / variant / "loop" / corner.name
    run(deck, folder)
    return loopgain.figures(folder)


def summary(variant, points, samples, margins):
    vq0 = np.array([figures["vq0_v"] for figures in points.values()])
    steps = [points[Corner(c.process, 1.95, c.temp, c.res, c.cap)]["vq0_v"] - figures["vq0_v"]
             for c, figures in points.items() if c.vdd == 1.35]
    spread_of = {}
    for label, key in (("process", "process"), ("sheet", "res"), ("temperature", "temp")):
        widths = []
        for corner in points:
            if getattr(corner, key) != (PROCESSES[0] if key == "process" else SPREADS[0] if key == "res" else -40):
                continue
            others = [figures["vq0_v"] for c, figures in points.items()
                      if all(getattr(c, name) == getattr(corner, name)
                             for name in ("process", "res", "temp", "vdd") if name != key)]
            widths.append(max(others) - min(others))
        spread_of[label] = max(widths)
    mismatch = np.array([figures["vq0_v"] for figures in samples])
    sigma = mismatch.std(ddof=1)
    middle = (vq0.max() + vq0.min()) / 2
    lines = [
        f"{variant}: {VARIANTS[variant]}",
        f"  VQ0 over {len(vq0)} points           {vq0.min():.4f} V to {vq0.max():.4f} V, "
        f"+/- {(vq0.max() - vq0.min()) / 2 * 1e3:.1f} mV about {middle:.4f} V "
        f"(budget +/- {BUDGET['spread'] * 1e3:.0f} mV with the supply)",
        f"  widest at one point of the others   process {spread_of['process'] * 1e3:.1f} mV, "
        f"sheet {spread_of['sheet'] * 1e3:.1f} mV, temperature {spread_of['temperature'] * 1e3:.1f} mV",
        f"  supply step 1.35 V to 1.95 V        {min(steps) * 1e3:+.2f} mV to {max(steps) * 1e3:+.2f} mV "
        f"(budget +/- {BUDGET['supply'] * 1e3:.0f} mV)",
        f"  mismatch, {len(mismatch)} samples at tt       sigma {sigma * 1e3:.2f} mV, 3 sigma {3 * sigma * 1e3:.1f} mV "
        f"(budget {BUDGET['mismatch'] * 1e3:.0f} mV)",
        f"  drains of MA and MB apart           {min(f['split_mv'] for f in points.values()):+.2f} mV to "
        f"{max(f['split_mv'] for f in points.values()):+.2f} mV",
        f"  reference supply current            {min(f['ref_ua'] for f in points.values()):.1f} uA to "
        f"{max(f['ref_ua'] for f in points.values()):.1f} uA",
    ]
    if margins:
        worst = min(margins.items(), key=lambda item: item[1]["pm_deg"])
        lines.append(f"  core loop phase margin              {worst[1]['pm_deg']:.1f} deg least, at {worst[0].name} "
                     f"(crossover {worst[1]['crossover_hz'] / 1e3:.0f} kHz), "
                     f"{max(m['pm_deg'] for m in margins.values()):.1f} deg most")
    else:
        lines.append("  core loop phase margin              no amplifier; the self-biased loop is not cut")
    return lines


def main():
    lines = [f"classd_bias reference core with real mirrors (run {RUN})",
             f"points: {', '.join(PROCESSES)} x res and cap {', '.join(SPREADS)} x "
             f"{', '.join(f'{v:g} V' for v in SUPPLIES)} x {', '.join(f'{t:g} C' for t in TEMPERATURES)}",
             ""]
    sizes, _ = classd_bias.sizes()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for variant in VARIANTS:
            netlist = core_netlist(variant)
            RUN.mkdir(parents=True, exist_ok=True)
            (RUN / f"{variant}.spice").write_text(netlist)
            points = dict(zip(corners(), pool.map(lambda c: dc_run(variant, c, netlist), corners())))
            samples = list(pool.map(lambda seed: dc_run(variant, TYPICAL, netlist, True, seed),
                                    range(1, SAMPLES + 1)))
            margins = {}
            if variant != "mirror":
                loops = [c for c in corners() if c.temp != 27]
                margins = dict(zip(loops, pool.map(lambda c: loop_run(variant, c, netlist), loops)))
            lines += summary(variant, points, samples, margins) + [""]

    keys = ("core_p_w", "core_p_l", "core_p_fingers", "pair_w", "pair_l", "ma_fingers", "pair_ratio",
            "mr_w", "mr_l", "mr_fingers", "core_bar_l", "r1_bars", "r2_bars", "rp_bars", "rs_top", "rs_bottom",
            "rs_l", "deg_bars", "core_in_w", "core_in_l", "core_in_fingers", "core_in_bars", "core_load_w",
            "core_load_l", "core_load_fingers",
            "core_tail_m", "pc_cap_units")
    lines.append("sizes, um and counts: " + ", ".join(f"{key} {getattr(sizes, key)}" for key in keys))
    (RUN / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
