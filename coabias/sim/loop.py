# ----------------------------------------------------------------------------
# loop.py    loop-gain benches of classd_bias, run as sign-off commands
# ----------------------------------------------------------------------------
import argparse
import sys

from coabias.post import loopgain
from coabias.post.waveform import WaveformError
from coabias.sim.command import BenchError, environment
from coabias.sim.netlist import NetlistError, break_gates
from coabias.sim.ngspice import SimulationError, run
from coabias.sizing.driver import driver_values
from coabias.templates import render

CELL = "classd_bias"
PROBE = "X"                 # comparison node, held low to keep the injection on
FORCE_V = 0.3               # V on X, well under the gate thresholds of E
VQ_PIN_MAX = 20e-12         # F, the largest load on the VQ pin (port table)
SINK_A = 0.75e-3            # A into VQ, the injection of the fast corners
SWEEP = {"points": 40, "start": 100, "stop": 1e10}

# case: (net cut, extra bench values, required state of OUT)
LOOPS = {
    "ref": {
        "core": ("pc", {}, "rest"),
        "unit": ("pg", {}, "rest"),
    },
    "rail": {
        f"{state}_{round(cap * 1e12)}p": ("q_g", dict(values, pin_cap=cap), state)
        for state, values in (("rest", {}), ("sink", {"sink": SINK_A}), ("inject", {"force": FORCE_V}))
        for cap in (0, VQ_PIN_MAX)
    },
    "vbp": {
        f"{state}_{round(cap * 1e12)}p": ("VBP", dict(values, pin_cap=cap), state)
        for state, values in (("rest", {}), ("inject", {"force": FORCE_V, "gap": True}))
        for cap in (0, VQ_PIN_MAX)
    },
}

# OUT above VQ by more than this means the injection is on
INJECTING_V = 0.1


def check_state(figures, state):
    lift = figures["out_v"] - figures["vq_v"]
    if state == "inject" and lift < INJECTING_V:
        raise BenchError(f"OUT is {lift * 1e3:.0f} mV above VQ with X forced, so the injection is not on")
    if state != "inject" and lift > INJECTING_V:
        raise BenchError(f"OUT is {lift * 1e3:.0f} mV above VQ at rest")


def run_case(name, net, values, state, header, netlist, folder):
    broken, _ = break_gates(netlist, CELL, net, "lg_load", ports=(PROBE,))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(broken)
    deck = render("bench_loop.sp.j2", header=header.resolve(), netlist="cells.spice", cell=CELL, probe="probe",
                  driver=driver_values(), pin_cap=values.get("pin_cap", 0), sink=values.get("sink", 0),
                  force=values.get("force", 0), gap=values.get("gap", False), **SWEEP)
    printed = run(deck, folder, expect=("out_v", "vq_v", *(("drain_gap_mv",) if values.get("gap") else ())))
    check_state(printed, state)
    figures = loopgain.figures(folder)
    if values.get("gap"):
        figures["drain_gap_mv"] = printed["drain_gap_mv"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coabias.sim.loop")
    parser.add_argument("loop", choices=sorted(LOOPS))
    args = parser.parse_args(argv)
    try:
        header, netlist_path, run_folder = environment()
        netlist = netlist_path.read_text()
        rows = []
        for name, (net, values, state) in LOOPS[args.loop].items():
            figures = run_case(name, net, values, state, header, netlist, run_folder / name)
            rows.append((name, figures))
    except (BenchError, NetlistError, SimulationError, WaveformError) as error:
        print(f"loop {args.loop}: {error}", file=sys.stderr)
        return 1

    with open(run_folder / "cases.txt", "w") as table:
        table.write(f"{'case':12s} {'pm_deg':>8s} {'crossover_hz':>13s} {'dc_gain_db':>10s}\n")
        for name, figures in rows:
            table.write(f"{name:12s} {figures['pm_deg']:8.2f} {figures['crossover_hz']:13.4g} "
                        f"{figures['dc_gain_db']:10.2f}\n")
    for name, figures in rows:
        print(f"pm_deg = {figures['pm_deg']:.4f}")
        if "drain_gap_mv" in figures:
            print(f"drain_gap_mv = {figures['drain_gap_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
