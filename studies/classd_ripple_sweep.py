# ----------------------------------------------------------------------------
# classd_ripple_sweep.py    B and OUT's top under VDD ripple, every corner
# ----------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coabias.blocks import classd_bias
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, run
from coabias.sizing.generator import load_limits, locked_corners
from studies.classd_supply_rejection import PHASES, SPACINGS

RUN = Path("build/studies/classd_ripple_sweep")
SUPPLIES = (1.35, 1.95)
TEMPERATURES = (-40, 125)
CROSSED = {"ss": "low", "ff": "high", "sf": "high", "fs": "low"}

# tone amplitude and the figure read at it
READINGS = {0.20: "b_v", 0.40: "vmax_v"}


def points():
    corners = locked_corners(load_limits())
    bases = [*corners.values(), *(Corner(process, 1.5, 27, spread, spread) for process, spread in CROSSED.items())]
    return [Corner(base.process, vdd, temp, base.res, base.cap)
            for base in bases for vdd in SUPPLIES for temp in TEMPERATURES]


# the tops of the two ripple_top rows, also run without ripple
CLEAN = (Corner("fs", 1.35, 125, "high", "high"), Corner("fs", 1.35, 125, "low", "low"))


def one(netlist, task):
    corner, tone_v, spacing, phase = task
    parameters = f"tone_v={tone_v} cload=20p spacing_hz={spacing:g}"
    if phase is None:
        deck = standalone(classd_bias.bench("twotone"), corner, netlist, parameters)
    else:
        deck = standalone(classd_bias.bench("ripple"), corner, netlist, f"{parameters} ripple_deg={phase}")
    folder = RUN / f"{corner.name}_{tone_v:g}V_{spacing / 1e6:g}MHz_{'clean' if phase is None else phase}"
    return task, run(deck, folder, expect=("b_v", "vmax_v"))


def main():
    tasks = [(corner, tone_v, spacing, phase) for corner in points() for tone_v in READINGS
             for spacing in SPACINGS for phase in PHASES]
    clean = [(corner, 0.40, spacing, None) for corner in CLEAN for spacing in SPACINGS]
    netlist = classd_bias.schematic()
    jobs = int(os.environ.get("COABIAS_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: one(netlist, task), tasks))
        unrippled = list(pool.map(lambda task: one(netlist, task), clean))

    print(f"run {RUN}, schematic, 20 mV of ripple on VDD at the spacing, 4 phases, 20 pF, "
          f"{len(points())} points of the corners and crossings at both supply and temperature ends")
    with open(RUN / "report.txt", "w") as report:
        for (corner, tone_v, spacing, phase), figures in results:
            report.write(f"{corner.name:<28} {tone_v:4.2f} V {spacing / 1e6:4g} MHz {phase:3d} deg "
                         f"b_v {figures['b_v']:.4f} vmax_v {figures['vmax_v']:.4f}\n")

    locked_res = {corner.process: corner.res for corner in locked_corners(load_limits()).values()}
    for tone_v, figure in READINGS.items():
        for locked in (True, False):
            chosen = [(figures[figure], task) for task, figures in results
                      if task[1] == tone_v and (task[0].res == locked_res[task[0].process]) == locked]
            low, high = min(chosen, key=lambda item: item[0]), max(chosen, key=lambda item: item[0])
            where = "locked corners" if locked else "crossings"
            for name, (value, (corner, _, spacing, phase)) in (("least", low), ("most", high)):
                print(f"  {tone_v:.2f} V tones, {figure:<7} {name:<5} over the {where:<14} {value:.4f} V at "
                      f"{corner.name}, {spacing / 1e6:g} MHz, {phase} deg")
    for (corner, tone_v, spacing, _), figures in unrippled:
        print(f"  without ripple, {tone_v:.2f} V tones, {corner.name}, {spacing / 1e6:g} MHz: vmax_v "
              f"{figures['vmax_v']:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
