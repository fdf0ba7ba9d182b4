# ----------------------------------------------------------------------------
# classd_quiescent.py    classd_bias branch currents and rail step response
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coabias.blocks import classd_bias
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, run
from coabias.sizing.driver import driver_values
from coabias.sizing.generator import load_limits, locked_corners
from coabias.templates import render

RUN = Path("build/studies/classd_quiescent")
SUPPLIES = (1.35, 1.5, 1.95)
TEMPERATURES = (-40, 27, 125)

# supply branches, by the pfets whose source is on VDD
BRANCHES = {
    "reference loop, MR and its divider": ("XPMR",),
    "RS and the VQ0 tap":                 ("XPRS",),
    "reference amplifier and start-up":  ("XRPD", "XRPO", "XRTB", "XSU2"),
    "nfet bias diode":                    ("XPNG",),
    "VQBUF amplifier":                    ("XQPD", "XQPO"),
    "VQBUF source into the rail":         ("XPSRC",),
    "detector replica M1R":               ("XPM1R",),
    "detector M1 through ITH":            ("XITH", "XIH"),
    "MBP and its drain replica":          ("XMBP", "XPTOP", "XBPD", "XBPO"),
    "inverters and gates":                ("XINV", "XNOR", "XNAND"),
    "M2 with MS open":                    ("XM2",),
    "pg capacitor":                       ("XCPG",),
}


def supply_pfets(netlist):
    return [line.split()[0] for line in netlist.splitlines()
            if line.startswith("X") and "pfet" in line and line.split()[3] == "VDD"]


def branch_of(name):
    for branch, prefixes in BRANCHES.items():
        if any(name == prefix or (len(prefix) < 6 and name.startswith(prefix)) for prefix in prefixes):
            return branch
    return None


def dc_run(corner, netlist, names):
    probes = "\n".join(f"let b_{name.lower()} = abs(@m.xdut.{name.lower()}.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6"
                       for name in names)
    deck = standalone(classd_bias.bench("dc"), corner, netlist)
    printed = " ".join(f"b_{name.lower()}" for name in names)
    deck = deck.replace("print vq_v iq_ua", f"{probes}\nprint vq_v iq_ua {printed}")
    return run(deck, RUN / "dc" / corner.name, expect=("vq_v", "iq_ua"))


def step_run(corner, netlist, istep):
    deck = render("study_rail_step.sp.j2", header="", cell=classd_bias.CELL, driver=driver_values(), istep=istep)
    return run(standalone(deck, corner, netlist), RUN / "step" / corner.name,
               expect=("step_mv", "overshoot_mv", "undershoot_mv", "settle_ns"))


def main():
    netlist = classd_bias.schematic()
    names = supply_pfets(netlist)
    unassigned = [name for name in names if branch_of(name) is None]
    if unassigned:
        print(f"no branch for {', '.join(unassigned)}", file=sys.stderr)
        return 2
    corners = locked_corners(load_limits())
    points = [Corner(base.process, vdd, temp, base.res, base.cap)
              for base in corners.values() for vdd in SUPPLIES for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda corner: (corner, dc_run(corner, netlist, names)), points))

    print(f"run {RUN}/dc, schematic, {len(points)} points")
    worst = {}
    for corner, figures in results:
        for branch in BRANCHES:
            total = sum(figures[f"b_{name.lower()}"] for name in names if branch_of(name) == branch)
            if total > worst.get(branch, (0, None))[0]:
                worst[branch] = (total, corner.name)
        if figures["iq_ua"] > worst.get("total", (0, None))[0]:
            worst["total"] = (figures["iq_ua"], corner.name)
    for branch, (current, where) in worst.items():
        print(f"  {branch:<38} {current:7.1f} uA  at {where}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        steps = list(pool.map(lambda corner: (corner, step_run(corner, netlist, 0.75e-3)), corners.values()))
    print(f"run {RUN}/step, 0.75 mA into VQ for 400 ns")
    for corner, figures in steps:
        print(f"  {corner.name:<26} step {figures['step_mv']:6.2f} mV  overshoot {figures['overshoot_mv']:6.2f} mV"
              f"  undershoot {figures['undershoot_mv']:6.2f} mV  within 5 % after {figures['settle_ns']:6.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
