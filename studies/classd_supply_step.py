# ----------------------------------------------------------------------------
# classd_supply_step.py    supply steps and power-up, at rest and injecting
# ----------------------------------------------------------------------------
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coabias.blocks import classd_bias
from coabias.post import supply
from coabias.post.spread import highest, lowest, three_sigma
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, figure_lists, run

RUN = Path("build/studies/classd_supply_step")
JOBS = int(os.environ.get("JOBS", os.cpu_count() or 2))
SAMPLES = 40
FINE_STEPS = {"supply": "5n", "powerup_inject": "10n"}    # the steps of the benches before the repair
WINDOW = (0.62, 0.78)
TOP = 1.00

SPREADS = {"tt": ["nom"], "ss": ["high", "low"], "ff": ["low", "high"], "sf": ["low", "high"], "fs": ["high", "low"]}
TEMPERATURES = (-40, 0, 30, 60, 90, 125)
EDGES = (1e-6, 1e-8)
START_V = 1.35
POWERUP_SUPPLIES = (1.35, 1.95)
POWERUP_TEMPERATURES = (-40, 30, 125)

# the design before this repair: XCTB's gate on VSS, 24 units on pc, XCBP
# of 48 units of the standard-Vt pfet held to VDD and E gated by su itself;
# the candidate of the issue doubled the units on pc
FORMER_CBP = "XCBP VBP VDD VBP VBP sky130_fd_pr__pfet_01v8 w=10 l=10 m=48"
FORMER_TAIL = "XCTB ref_cb VSS VDD VDD"
TAIL_FILTER = ("XRTF", "XCTF", "XCTS")
SU_DELAY = ("XINVSU", "XSDP", "XRSD", "XCSD")
VARIANTS = {
    "former": ({}, True, True),
    "former, pc 48 units": ({"pc_cap_units": 48}, True, True),
    "tail filter only": ({}, False, True),
    "present": ({}, False, False),
}


def variant(overrides, former_tail, former_hold):
    """The schematic with the core amplifier's tail, or with XCBP and the enable of E, as they
    were before the repair, where asked."""
    lines = []
    for line in classd_bias.schematic(overrides).splitlines():
        words = line.split()
        name = words[0] if words else ""
        if former_tail and name == "XCTB":
            line = " ".join([FORMER_TAIL, *words[5:]])
        elif former_tail and name.startswith(TAIL_FILTER):
            continue
        elif former_hold and name == "XCBP":
            line = FORMER_CBP
        elif former_hold and (name == "XCBI" or name.startswith(SU_DELAY)):
            continue
        elif former_hold and name in ("XENB", "XEND"):
            line = line.replace(" su_d ", " su ")
        lines.append(line)
    netlist = "\n".join(lines) + "\n"
    devices = [line.split() for line in lines if line.startswith("X")]
    for net, dropped in (("ctb_g", former_tail), ("su_d", former_hold)):
        if dropped and any(net in words for words in devices):
            raise RuntimeError(f"the former netlist still holds {net}")
    return netlist


def mismatch(deck, seed):
    if seed is None:
        return deck
    if ".param MC_MM_SWITCH=0" not in deck:
        raise RuntimeError("the deck has no mismatch switch")
    return deck.replace(".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH=1\n.option seed={seed}", 1)


def finer(deck, bench, step):
    """The deck with its largest time step set to step in place of the bench's own."""
    own = classd_bias.BENCHES[bench][1]["step"]
    if f"tran {own} " not in deck:
        raise RuntimeError(f"no tran at {own} in the {bench} deck")
    return deck.replace(f"tran {own} ", f"tran {step} ").replace(f" 0 {own}\n", f" 0 {step}\n")


def step(corner, netlist, edge, held, tag, seed=None, time_step=None):
    bench = "supply_inject" if held else "supply"
    deck = mismatch(standalone(classd_bias.bench(bench), corner, netlist, f"edge_s={edge:g}"), seed)
    deck = finer(deck, bench, time_step) if time_step else deck
    folder = RUN / tag / f"{corner.name}_{edge * 1e9:g}ns_{bench}" / (f"sample_{seed}" if seed else "")
    run(deck, folder)
    return supply.figures(folder)


def powerup(corner, netlist, tag, seed=None, time_step=None):
    deck = mismatch(standalone(classd_bias.bench("powerup_inject"), corner, netlist), seed)
    deck = finer(deck, "powerup_inject", time_step) if time_step else deck
    folder = RUN / tag / f"{corner.name}_powerup_inject" / (f"sample_{seed}" if seed else "")
    run(deck, folder, expect=("peak_v", "rail_v"))
    return figure_lists((folder / "run.log").read_text())


def sweep_points():
    for process, spreads in SPREADS.items():
        for spread, temp in itertools.product(spreads, TEMPERATURES):
            yield Corner(process, START_V, temp, spread, spread)


def powerup_points():
    for process, spreads in SPREADS.items():
        for spread, vdd, temp in itertools.product(spreads, POWERUP_SUPPLIES, POWERUP_TEMPERATURES):
            yield Corner(process, vdd, temp, spread, spread)


def mark(value, low=None, high=None):
    return " MISS" if (low is not None and value < low) or (high is not None and value > high) else ""


def label(corner, edge=None):
    return corner.name + (f", {edge * 1e9:g} ns" if edge else "")


def main():
    netlist = classd_bias.schematic()
    points = list(sweep_points())
    tasks = [(corner, edge, held) for corner in points for edge in EDGES for held in (False, True)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        steps = dict(zip(tasks, pool.map(lambda task: step(*task[:1], netlist, *task[1:], "sweep"), tasks)))
        powers = dict(zip(powerup_points(), pool.map(lambda corner: powerup(corner, netlist, "sweep"),
                                                      powerup_points())))

    lines = [f"classd_bias supply steps (run {RUN}, build/venv/bin/python -m studies.classd_supply_step)",
             f"VDD {START_V} V to 1.95 V and back after 20 us, edges of 1 us and 10 ns; OUT at rest and with X held "
             f"low; every corner and crossing at {', '.join(str(temp) for temp in TEMPERATURES)} C", "",
             "1. Sweep",
             f"  {'point':<28} {'edge':>6} {'rest OUT low':>12} {'rest OUT high':>13} {'rest peak':>9} "
             f"{'held peak':>9} {'held VQ high':>12}"]
    for corner in points:
        for edge in EDGES:
            rest, held = steps[(corner, edge, False)], steps[(corner, edge, True)]
            lines.append(f"  {corner.name:<28} {edge * 1e9:4g}ns {rest['vq_v'][0]:12.4f} {rest['vq_v'][1]:13.4f} "
                         f"{rest['peak_v']:9.4f} {held['peak_v']:9.4f} {held['rail_v'][1]:12.4f}"
                         f"{mark(rest['vq_v'][0], WINDOW[0])}{mark(rest['vq_v'][1], high=WINDOW[1])}"
                         f"{mark(held['peak_v'], high=TOP)}")

    rest_low = lowest((key, figures["vq_v"][0]) for key, figures in steps.items() if not key[2])
    rest_high = highest((key, figures["vq_v"][1]) for key, figures in steps.items() if not key[2])
    held_high = highest((key, figures["peak_v"]) for key, figures in steps.items() if key[2])
    power_high = highest((corner, max(figures["peak_v"])) for corner, figures in powers.items())
    lines += ["", "2. Extremes of the sweep",
              f"  lowest OUT at rest     {rest_low[1]:.4f} V at {label(*rest_low[0][:2])}",
              f"  highest OUT at rest    {rest_high[1]:.4f} V at {label(*rest_high[0][:2])}",
              f"  highest OUT injecting  {held_high[1]:.4f} V at {label(*held_high[0][:2])}",
              f"  highest OUT in power-up with the injection on  {power_high[1]:.4f} V at {label(power_high[0])}",
              "", "3. Power-up with the injection on, 1 us and 100 us ramps",
              f"  {'point':<28} {'peak 1 us':>9} {'peak 100 us':>11} {'rail 1 us':>9} {'rail 100 us':>11}"]
    for corner, figures in powers.items():
        lines.append(f"  {corner.name:<28} {figures['peak_v'][0]:9.4f} {figures['peak_v'][1]:11.4f} "
                     f"{figures['rail_v'][0]:9.4f} {figures['rail_v'][1]:11.4f}{mark(max(figures['peak_v']), high=TOP)}")

    # mismatch at the extremes
    seeds = range(1, SAMPLES + 1)
    cases = [("lowest OUT at rest", rest_low[0], lambda figures: figures["vq_v"][0], "low"),
             ("highest OUT at rest", rest_high[0], lambda figures: figures["vq_v"][1], "high"),
             ("highest OUT injecting", held_high[0], lambda figures: figures["peak_v"], "high")]
    lines += ["", f"4. Mismatch, {SAMPLES} samples, seeds 1 to {SAMPLES}"]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for name, (corner, edge, held), read, side in cases:
            runs = pool.map(lambda seed: step(corner, netlist, edge, held, "mismatch", seed), seeds)
            spread = three_sigma([read(figures) for figures in runs])
            bound = spread.low if side == "low" else spread.high
            lines.append(f"  {name:<22} {label(corner, edge):<36} mean {spread.mean:.4f} V, sigma "
                         f"{spread.sigma * 1e3:.2f} mV, mean {'-' if side == 'low' else '+'} 3 sigma {bound:.4f} V")
        runs = pool.map(lambda seed: powerup(power_high[0], netlist, "mismatch", seed), seeds)
        spread = three_sigma([max(figures["peak_v"]) for figures in runs])
        lines.append(f"  {'power-up injecting':<22} {label(power_high[0]):<36} mean {spread.mean:.4f} V, sigma "
                     f"{spread.sigma * 1e3:.2f} mV, mean + 3 sigma {spread.high:.4f} V")

    # the repair against the design before it, at the extremes
    compared = [(name, corner, edge, held) for name in VARIANTS
                for corner, edge, held in (held_high[0], rest_high[0], rest_low[0])]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        figures = list(pool.map(lambda task: step(task[1], variant(*VARIANTS[task[0]]), task[2], task[3],
                                                  "variants/" + task[0].replace(", ", "_").replace(" ", "_")),
                                compared))
    lines += ["", "5. Variants at the extremes of the sweep",
              f"  {'variant':<20} {'point':<36} {'state':<9} {'OUT low':>8} {'OUT high':>8} {'peak':>8}"]
    for (name, corner, edge, held), result in zip(compared, figures):
        low, high = result.get("vq_v", [float("nan")] * 2)
        lines.append(f"  {name:<20} {label(corner, edge):<36} {'injecting' if held else 'rest':<9} "
                     f"{low:8.4f} {high:8.4f} {result['peak_v']:8.4f}")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        powered = list(pool.map(lambda name: powerup(power_high[0], variant(*VARIANTS[name]),
                                                     "variants/" + name.replace(", ", "_").replace(" ", "_")),
                                VARIANTS))
    for name, result in zip(VARIANTS, powered):
        lines.append(f"  {name:<20} {label(power_high[0]):<36} {'power-up':<9} {'':>8} {'':>8} "
                     f"{max(result['peak_v']):8.4f}")

    # the benches' time steps against the finer ones they had before
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        fine = list(pool.map(lambda key: step(*key[:1], netlist, *key[1:], "fine", time_step=FINE_STEPS["supply"]),
                             [held_high[0], rest_high[0], rest_low[0]]))
        fine_power = powerup(power_high[0], netlist, "fine", time_step=FINE_STEPS["powerup_inject"])
    lines += ["", f"6. Time step: supply benches at {classd_bias.BENCHES['supply'][1]['step']} against "
              f"{FINE_STEPS['supply']}, power-up at {classd_bias.BENCHES['powerup_inject'][1]['step']} against "
              f"{FINE_STEPS['powerup_inject']}"]
    for key, result in zip([held_high[0], rest_high[0], rest_low[0]], fine):
        coarse = steps[key]
        lines.append(f"  {label(*key[:2]):<36} {'injecting' if key[2] else 'rest':<9} peak {coarse['peak_v']:.4f} V "
                     f"against {result['peak_v']:.4f} V"
                     + ("" if key[2] else f", OUT {coarse['vq_v'][0]:.4f} V to {coarse['vq_v'][1]:.4f} V against "
                        f"{result['vq_v'][0]:.4f} V to {result['vq_v'][1]:.4f} V"))
    lines.append(f"  {label(power_high[0]):<36} {'power-up':<9} peak {max(powers[power_high[0]]['peak_v']):.4f} V "
                 f"against {max(fine_power['peak_v']):.4f} V")

    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
