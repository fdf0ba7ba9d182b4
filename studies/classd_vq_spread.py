# ----------------------------------------------------------------------------
# classd_vq_spread.py    VQ over temperature, corners, crossings and mismatch
# ----------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coabias.blocks import classd_bias
from coabias.post.spread import dc_figures, highest, inside, lowest, margins, three_sigma
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, run

RUN = Path("build/studies/classd_vq_spread")
JOBS = int(os.environ.get("JOBS", os.cpu_count() or 2))
WINDOW = (0.62, 0.78)
TARGET_MARGIN = 0.020
IQ_MAX = 500
FORMER_TAP = {"rs_top": 1, "rs_bottom": 21, "rs_l": 4.3}    # tap one bar below the top of 22
SAMPLES = 40
SINK_A = 0.75e-3
PESSIMISM_SAMPLES = 200

# every corner and crossing: process with its res and cap spreads
SPREADS = {"tt": ["nom"], "ss": ["high", "low"], "ff": ["low", "high"], "sf": ["low", "high"], "fs": ["high", "low"]}
SUPPLIES = (1.35, 1.95)
TEMPERATURES = list(range(-40, 130, 10)) + [125]
TYPICAL = Corner("tt", 1.5, 27)

# lowest and highest VQ of the sweep, the points of the rows vq_mismatch_low
# and vq_mismatch_high
LOW_POINT = Corner("sf", 1.35, 30, "high", "high")
HIGH_POINT = Corner("fs", 1.95, 125, "low", "low")

MULTIPLIER = re.compile(r"\s+m=(\d+)\b")


def expand_m(netlist):
    """The netlist with each kit device written with m = K repeated as K instances of one finger
    each, so that every finger draws its own mismatch."""
    lines = []
    for line in netlist.splitlines():
        match = MULTIPLIER.search(line)
        if line.startswith("X") and "sky130_fd_pr__" in line and match:
            name, rest = line.split(None, 1)
            rest = MULTIPLIER.sub("", rest)
            lines += [f"{name}_{copy} {rest}" for copy in range(int(match.group(1)))]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def dc(corner, netlist, tag, seed=None, root=RUN, sink=0.0):
    deck = standalone(classd_bias.bench("dc"), corner, netlist)
    if sink:
        deck = deck.replace("Vrfin rfin 0 0\n", f"Vrfin rfin 0 0\nIsink 0 vq dc {sink:g}\n", 1)
    if seed is not None:
        deck = deck.replace(".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH=1\n.option seed={seed}", 1)
    folder = root / tag / (corner.name + (f"_sample_{seed}" if seed else ""))
    run(deck, folder)
    return dc_figures((folder / "run.log").read_text())


def tail_headroom(corner, netlist):
    """Drain voltage of VQBUF's tail above its saturation voltage, V."""
    deck = standalone(classd_bias.bench("dc"), corner, netlist)
    deck = deck.replace("print vq_v", "let tail_v = v(xdut.q_ot)\n"
                        "let headroom_v = tail_v - @m.xdut.xqt.msky130_fd_pr__nfet_01v8_lvt[vdsat]\n"
                        "print tail_v headroom_v\nprint vq_v", 1)
    return run(deck, RUN / "tail" / corner.name, expect=("tail_v", "headroom_v"))


def samples(pool, corner, netlist, tag, root=RUN, count=SAMPLES):
    runs = list(pool.map(lambda seed: dc(corner, netlist, tag, seed, root), range(1, count + 1)))
    return (three_sigma([figures["vq_v"] for figures in runs]),
            three_sigma([figures["vqbuf_offset_mv"] for figures in runs]))


def main():
    netlist = classd_bias.schematic()
    points = [Corner(process, vdd, temp, spread, spread)
              for process, spreads in SPREADS.items() for spread in spreads
              for vdd in SUPPLIES for temp in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        sweep = dict(zip(points, pool.map(lambda corner: dc(corner, netlist, "sweep"), points)))
        low_point = lowest((corner, figures["vq_v"]) for corner, figures in sweep.items())[0]
        high_point = highest((corner, figures["vq_v"]) for corner, figures in sweep.items())[0]
        typical = dc(TYPICAL, netlist, "typical")
        iq_point = highest((corner, figures["iq_ua"]) for corner, figures in sweep.items())[0]
        spreads = {}
        for corner in (low_point, high_point, TYPICAL):
            spreads[corner] = samples(pool, corner, netlist, "samples")
        grouped, _ = samples(pool, TYPICAL, netlist, "grouped", count=PESSIMISM_SAMPLES)
        fingers, _ = samples(pool, TYPICAL, expand_m(netlist), "fingers", count=PESSIMISM_SAMPLES)
        ends = [corner for corner in points if corner.temp in (TEMPERATURES[0], TEMPERATURES[-1])]
        sinking = dict(zip(ends, pool.map(lambda corner: dc(corner, netlist, "sink", sink=SINK_A), ends)))
        former = classd_bias.schematic(FORMER_TAP)
        retapped = {corner: pool.submit(dc, corner, former, "former_tap") for corner in (low_point, high_point, TYPICAL)}
        tails = dict(zip(ends, pool.map(lambda corner: tail_headroom(corner, netlist), ends)))
        currents = list(pool.map(lambda seed: dc(iq_point, netlist, "current", seed), range(1, SAMPLES + 1)))
        current = three_sigma([figures["iq_ua"] for figures in currents])

    lines = [f"classd_bias VQ over temperature and mismatch on the schematic (run {RUN})", "",
             f"1. Temperature sweep, {TEMPERATURES[0]} C to {TEMPERATURES[-1]} C in 10 C steps",
             "corner | vdd | lowest VQ (V) at C | highest VQ (V) at C | offset of VQBUF (mV), least to greatest"]
    for process, spread_list in SPREADS.items():
        for spread in spread_list:
            for vdd in SUPPLIES:
                row = [(corner, figures) for corner, figures in sweep.items()
                       if (corner.process, corner.res, corner.vdd) == (process, spread, vdd)]
                least = lowest((corner.temp, figures["vq_v"]) for corner, figures in row)
                most = highest((corner.temp, figures["vq_v"]) for corner, figures in row)
                offsets = [figures["vqbuf_offset_mv"] for _, figures in row]
                lines.append(f"{process} res {spread} | {vdd:g} | {least[1]:.4f} at {least[0]:g} | "
                             f"{most[1]:.4f} at {most[0]:g} | {min(offsets):+.2f} to {max(offsets):+.2f}")
    offsets = [(corner.name, figures["vqbuf_offset_mv"]) for corner, figures in sweep.items()]
    least, most = lowest(offsets), highest(offsets)
    moved = (low_point, high_point) != (LOW_POINT, HIGH_POINT)
    lines += [f"lowest VQ {sweep[low_point]['vq_v']:.4f} V at {low_point.name}",
              f"highest VQ {sweep[high_point]['vq_v']:.4f} V at {high_point.name}",
              f"the mismatch rows run at {LOW_POINT.name} and {HIGH_POINT.name}: "
              + ("MOVED, the rows must follow the sweep" if moved else "the same points"),
              f"offset of VQBUF {least[1]:+.2f} mV ({least[0]}) to {most[1]:+.2f} mV ({most[0]})", "",
              f"2. Mismatch, {SAMPLES} samples, seeds 1 to {SAMPLES}",
              "point | mean (V) | sigma (mV) | mean - 3 sigma (V) | mean + 3 sigma (V) | offset sigma (mV)"]
    for corner, (vq, offset) in spreads.items():
        lines.append(f"{corner.name} | {vq.mean:.4f} | {vq.sigma * 1e3:.2f} | {vq.low:.4f} | {vq.high:.4f} | "
                     f"{offset.sigma:.2f}")
    lines += [f"pessimism of m at {TYPICAL.name}, {PESSIMISM_SAMPLES} samples each: sigma {grouped.sigma * 1e3:.2f} mV "
              f"with the m groups, {fingers.sigma * 1e3:.2f} mV with every kit device of m = K repeated as K "
              f"instances; share of sigma from the groups {(1 - fingers.sigma / grouped.sigma) * 100:.0f} %"]
    lines += ["", f"supply current at its highest point of the sweep, {iq_point.name}: "
              f"{sweep[iq_point]['iq_ua']:.1f} uA; over the same {SAMPLES} samples mean {current.mean:.1f} uA, "
              f"sigma {current.sigma:.1f} uA, mean + 3 sigma {current.high:.1f} uA (row iq at most {IQ_MAX:g} uA)"]
    shifted = [(corner.name, figures["vqbuf_offset_mv"]) for corner, figures in sinking.items()]
    least, most = lowest(shifted), highest(shifted)
    lines += [f"VQ - vq0f while {SINK_A * 1e3:g} mA is sunk into VQ, {len(shifted)} points at the supply and "
              f"temperature ends: {least[1]:+.2f} mV ({least[0]}) to {most[1]:+.2f} mV ({most[0]})"]
    least = lowest((corner.name, figures["headroom_v"]) for corner, figures in tails.items())
    drains = [figures["tail_v"] for figures in tails.values()]
    lines += [f"VQBUF tail at rest, {len(tails)} points at the supply and temperature ends: drain "
              f"{min(drains):.3f} V to {max(drains):.3f} V, least above its saturation voltage "
              f"{least[1] * 1e3:.1f} mV ({least[0]})"]
    lines += [f"VQ with the former tap of RS minus VQ as built, {corner.name}: "
              f"{(retapped[corner].result()['vq_v'] - sweep.get(corner, typical)['vq_v']) * 1e3:+.2f} mV"
              for corner in retapped]
    below, above = margins(spreads[low_point][0], spreads[high_point][0], WINDOW)
    centred = inside(min(below, above), TARGET_MARGIN)
    lines += ["", "3. Centre",
              f"mean - 3 sigma at the lowest point is {below * 1e3:.1f} mV above {WINDOW[0]} V; "
              f"mean + 3 sigma at the highest point is {above * 1e3:.1f} mV under {WINDOW[1]} V; "
              f"target {TARGET_MARGIN * 1e3:.0f} mV each: "
              + ("met" if centred else "MISSED")]
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if centred and not moved else 1


if __name__ == "__main__":
    sys.exit(main())
