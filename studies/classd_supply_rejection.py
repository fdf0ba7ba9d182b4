# ----------------------------------------------------------------------------
# classd_supply_rejection.py    VQ, B and OUT's top against ripple on VDD
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coabias.blocks import classd_bias  # noqa: E402
from coabias.post.ripple import worst_phase  # noqa: E402
from coabias.post.waveform import WaveformError  # noqa: E402
from coabias.sim.deck import standalone  # noqa: E402
from coabias.sim.loop import FORCE_V, INJECTING_V, PROBE  # noqa: E402
from coabias.sim.netlist import add_ports  # noqa: E402
from coabias.sim.ngspice import Corner, model_header, run  # noqa: E402
from coabias.sizing.driver import driver_values  # noqa: E402
from coabias.sizing.generator import load_limits, locked_corners  # noqa: E402
from coabias.templates import render  # noqa: E402

RUN = Path("build/studies/classd_supply_rejection")
FIGURES = Path("doc/figures")
SWEEP = {"points": 20, "start": 1e3, "stop": 2e9}
TABLE_HZ = (1e3, 1e5, 1e6, 5e6, 10e6, 100e6, 1.85e9)
PHASES = (0, 90, 180, 270)
SPACINGS = (5e6, 10e6)
RIPPLE_V = 0.02
TRACES = ("h_vq", "h_out", "h_b", "h_gate")

# XCBP's well junction to the substrate, which no model carries: a round
# bound until the layout gives its extracted value
WELL_F = 2e-12


def ac_response(corner, netlist, force, folder):
    """Response of VQ, OUT, OUT - VQ and VDD - VBP to VDD, at rest or with the injection held on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(model_header(corner))
    (folder / "cells.spice").write_text(add_ports(netlist, classd_bias.CELL, (PROBE,)))
    deck = render("study_supply_ac.sp.j2", header=(folder / "header.sp").resolve(), netlist="cells.spice",
                  cell=classd_bias.CELL, probe="probe", driver=driver_values(), force=FORCE_V if force else 0,
                  **SWEEP)
    figures = run(deck, folder, expect=("out_v", "vq_v", "gate_v"))
    lift = figures["out_v"] - figures["vq_v"]
    if force and lift < INJECTING_V:
        raise WaveformError(f"{folder}: OUT is {lift * 1e3:.0f} mV above VQ with X forced, so no injection")
    if not force and lift > INJECTING_V:
        raise WaveformError(f"{folder}: OUT is {lift * 1e3:.0f} mV above VQ at rest")
    data = np.loadtxt(folder / "supply_ac.txt", ndmin=2)
    if data.shape[1] != 3 * len(TRACES):
        raise WaveformError(f"{folder}/supply_ac.txt: {data.shape[1]} columns, not {3 * len(TRACES)}")
    frequency = data[:, 0]
    traces = {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index, name in enumerate(TRACES)}
    traces["gate_v"] = figures["gate_v"]
    return frequency, traces


def at(frequency, response, hz):
    """|response| at hz, interpolated on the logarithmic grid."""
    return float(np.interp(np.log10(hz), np.log10(frequency), np.abs(response)))


def ripple_runs(corner, netlist, spacing, folder, tone_v=0.20, jobs=2):
    """b_v and vmax_v without ripple and at each phase of RIPPLE_V on VDD."""
    folder = Path(folder)
    base = f"tone_v={tone_v} cload=20p spacing_hz={spacing:g}"
    tasks = [("clean", standalone(classd_bias.bench("twotone"), corner, netlist, base))]
    tasks += [(phase, standalone(classd_bias.bench("ripple"), corner, netlist, f"{base} ripple_deg={phase}"))
              for phase in PHASES]

    def one(task):
        name, deck = task
        return name, run(deck, folder / f"{spacing / 1e6:g}MHz_{name}", expect=("b_v", "vmax_v"))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, tasks))
    clean = results.pop("clean")
    return clean, results


def capacitor_unit(corner, vsg, folder):
    """Capacitance of one 10 x 10 um unit of each VBP capacitor candidate at VDD - VBP = vsg."""
    deck = render("study_vbp_cap.sp.j2", header="", w=10, l=10)
    return run(standalone(deck, corner, "", f"vsg={vsg}"), folder,
               expect=("inversion_lvt_pf", "accumulation_pf", "accumulation_lvt_pf", "mim_pf"))


def with_well(netlist, capacitance):
    """The netlist with a linear capacitor from VBP to VSS, standing in for XCBP's well junction."""
    return netlist.replace(f".ends {classd_bias.CELL}", f"CWELL VBP VSS {capacitance}\n.ends {classd_bias.CELL}")


def plot(frequency, responses, out):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    styles = {"h_vq": ("VQ, at rest", "black", "-"), "h_b": ("B, injecting", "0.45", "-"),
              "h_gate": ("VDD - VBP, at rest", "black", ":")}
    for name, (label, colour, line) in styles.items():
        axes.loglog(frequency, np.abs(responses[name]), color=colour, linestyle=line, linewidth=1.0, label=label)
    for spacing in SPACINGS:
        axes.axvline(spacing, color="0.75", linewidth=0.8)
    axes.set_xlabel("frequency of the ripple on VDD, Hz")
    axes.set_ylabel("V per V of VDD")
    axes.set_title("classd_bias supply rejection, tt, 1.5 V, 27 C", fontsize=9)
    axes.grid(True, which="both", color="0.9", linewidth=0.5)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    netlist = classd_bias.schematic()
    corners = locked_corners(load_limits())
    tasks = [(corner, force) for corner in corners.values() for force in (False, True)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        responses = list(pool.map(lambda task: ac_response(
            task[0], netlist, task[1], RUN / "ac" / f"{task[0].name}_{'inject' if task[1] else 'rest'}"), tasks))

    print(f"run {RUN}/ac, schematic, 1 V AC on VDD, the bench driver's supply clean")
    print(f"  {'corner':<26} {'state':<7} {'trace':<7} " + " ".join(f"{hz:>9.3g}" for hz in TABLE_HZ))
    for (corner, force), (frequency, traces) in zip(tasks, responses):
        for name in (("h_out", "h_b", "h_gate") if force else ("h_vq", "h_gate")):
            row = " ".join(f"{at(frequency, traces[name], hz):9.4f}" for hz in TABLE_HZ)
            print(f"  {corner.name:<26} {'inject' if force else 'rest':<7} {name[2:]:<7} {row}")

    vsgs = (0.2, 0.3, 0.45, 0.55, 0.65, 0.8)
    units = [(corner, vsg, capacitor_unit(corner, vsg, RUN / "cap" / f"{corner.name}_{vsg:g}"))
             for corner in corners.values() for vsg in vsgs]
    print(f"run {RUN}/cap, one 10 x 10 um unit at 1 MHz, VDD - VBP from {vsgs[0]} V to {vsgs[-1]} V")
    for name in ("inversion_lvt_pf", "accumulation_pf", "accumulation_lvt_pf", "mim_pf"):
        values = [figures[name] for _, _, figures in units]
        low = min(units, key=lambda unit: unit[2][name])
        print(f"  {name:<20} {min(values):.3f} pF to {max(values):.3f} pF per unit (least at {low[0].name}, "
              f"{low[1]:g} V)")

    gates = [(traces["gate_v"], corner.name, "inject" if force else "rest")
             for (corner, force), (_, traces) in zip(tasks, responses)]
    low, high = min(gates), max(gates)
    print(f"  VDD - VBP, M2's source-to-gate voltage, {low[0]:.3f} V ({low[1]}, {low[2]}) to {high[0]:.3f} V "
          f"({high[1]}, {high[2]})")

    typical = Corner()
    well = with_well(netlist, WELL_F)
    frequency, traces = ac_response(typical, well, True, RUN / "ac" / "tt_inject_well")
    print(f"run {RUN}/ac/tt_inject_well, {WELL_F * 1e12:g} pF from VBP to VSS for XCBP's well junction")
    for hz in SPACINGS:
        print(f"  {hz / 1e6:g} MHz |B/VDD| {at(frequency, traces['h_b'], hz):.4f} V/V, "
              f"|(VDD - VBP)/VDD| {at(frequency, traces['h_gate'], hz):.4f} V/V")

    tt_rest = next(result for (corner, force), result in zip(tasks, responses) if corner == typical and not force)
    tt_inject = next(result for (corner, force), result in zip(tasks, responses) if corner == typical and force)
    FIGURES.mkdir(parents=True, exist_ok=True)
    plot(tt_rest[0], {"h_vq": tt_rest[1]["h_vq"], "h_gate": tt_rest[1]["h_gate"], "h_b": tt_inject[1]["h_b"]},
         FIGURES / "classd_supply_rejection.png")
    print(f"wrote {FIGURES / 'classd_supply_rejection.png'}")

    print(f"run {RUN}/ripple, tt, 0.20 V tones, {RIPPLE_V * 1e3:.0f} mV of ripple at the spacing, 20 pF")
    for spacing in SPACINGS:
        clean, rippled = ripple_runs(typical, netlist, spacing, RUN / "ripple")
        for figure in ("b_v", "vmax_v"):
            phase, move, per_v = worst_phase({key: value[figure] for key, value in rippled.items()},
                                             clean[figure], RIPPLE_V)
            spread = "  ".join(f"{key} deg {value[figure]:.4f}" for key, value in rippled.items())
            print(f"  {spacing / 1e6:g} MHz {figure:<7} clean {clean[figure]:.4f} V  {spread}  "
                  f"worst {phase} deg, {move * 1e3:+.2f} mV, {per_v:.4f} mV per mV of ripple")
        ac = at(tt_inject[0], tt_inject[1]["h_out"], spacing)
        print(f"  {spacing / 1e6:g} MHz AC |OUT/VDD| injecting {ac:.4f} V/V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
