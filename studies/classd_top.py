# ----------------------------------------------------------------------------
# classd_top.py    beta, B against eq. (6), kick and edge gap
# ----------------------------------------------------------------------------
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coabias.blocks import classd_bias
from coabias.post import switching, twotone
from coabias.post.waveform import read_numbers, read_traces
from coabias.sim.deck import standalone
from coabias.sim.loop import FORCE_V, PROBE
from coabias.sim.netlist import add_ports
from coabias.sim.ngspice import Corner, model_header, run
from coabias.sizing import generator

RUN = Path("build/studies/classd_top")
TAIL_VTP_V = 0.30      # least |VTP| of pfet_01v8_lvt taken for MS, V
JOBS = 3
SPREADS = {"ss": "high", "fs": "high", "ff": "low", "sf": "low", "tt": "nom"}
CROSSED = {"high": "low", "low": "high"}

# DC with X held low: the settled B = OUT - VQ and beta = B / VQ0
HELD = """held injection
{header}
Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Vrfin rfin 0 0
Xdut vdd vss rfin out vq x classd_bias
Vforce x 0 {force}
.control
op
let vq0_v = v(xdut.vq0)
let b_held_v = v(out) - v(vq)
let beta = b_held_v / vq0_v
let ms_drop_mv = (v(vdd) - v(xdut.m2s)) * 1e3
print vq0_v b_held_v beta ms_drop_mv
.endc
.end
"""


# the switch as it was before this repair, for the kick's record: MS of
# 90 fingers of 5 x 1 um in M2's drain and its replica of 7 fingers in
# MBP's drain, without M3D
FORMER_SWITCH = {
    "XMS ": "XMS OUT GS m2d VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=90",
    "XM2 ": "XM2 m2d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=320",
    "XMSR ": "XMSR rep VSS bp_d VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=7",
    "XMBP ": "XMBP bp_d VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=23",
    "XM3D ": None,
}
VARIANT_POINTS = [Corner("fs", 1.35, 125, "low", "low"), Corner("fs", 1.95, 125, "low", "low"),
                  Corner("ff", 1.95, -40, "low", "low"), Corner("ss", 1.35, -40, "high", "high"), Corner()]


def variant(netlist, lines):
    """The netlist with the instance lines named by their first word replaced, or dropped for None."""
    kept = []
    for line in netlist.splitlines():
        head = next((key for key in lines if line.startswith(key)), None)
        if head is None:
            kept.append(line)
        elif lines[head] is not None:
            kept.append(lines[head])
    return "\n".join(kept) + "\n"


def points():
    """Every locked corner and every crossing, at both supply and temperature ends."""
    for process, vdd, temp in itertools.product(("tt", "ss", "ff", "sf", "fs"), (1.35, 1.95), (-40, 125)):
        spread = SPREADS[process]
        yield Corner(process, vdd, temp, spread, spread)
        if spread != "nom":
            yield Corner(process, vdd, temp, CROSSED[spread], CROSSED[spread])


def held(corner, netlist):
    deck = HELD.format(header=model_header(corner), force=FORCE_V)
    return run(deck.replace(".control", netlist + ".control", 1), RUN / "held" / corner.name, ("beta",))


def drive(corner, netlist, tone, spacing, label="present"):
    folder = RUN / "twotone" / label.replace(" ", "_") / f"{corner.name}_{tone:g}v_{spacing / 1e6:g}mhz"
    deck = standalone(classd_bias.bench("twotone"), corner, netlist,
                      f"tone_v={tone} spacing_hz={spacing:g} cload=20p")
    figures = run(deck, folder, ("b_v", "vmax_v"))
    figures.update(twotone.figures(folder))

    # GS from half its swing to VDD - |VTP|, where MS is off
    start, stop, _ = read_numbers(folder / "window.txt", 3)
    time, (gs, _) = read_traces(folder / "gates.txt", 2)
    ends = switching.injection_ends(time, gs, start, stop)
    offs = switching.crossings(time, gs, corner.vdd - TAIL_VTP_V, rising=True)
    figures["gs_tail_ps"] = max(min(off for off in offs if off >= end) - end for end in ends) * 1e12

    # GS from VDD - |VTP|, where MS starts to close, to half its swing
    starts = switching.injection_ends(time, gs, start, stop, rising=False)
    ons = switching.crossings(time, gs, corner.vdd - TAIL_VTP_V, rising=False)
    figures["gs_head_ps"] = max(begin - max(on for on in ons if on <= begin) for begin in starts) * 1e12
    return figures


def main():
    netlist = classd_bias.schematic()
    probed = add_ports(netlist, classd_bias.CELL, (PROBE,))
    variants = {"present": netlist, "without M3D": variant(netlist, {"XM3D ": None}),
                "former switch": variant(netlist, FORMER_SWITCH)}
    every = list(points())
    drives = [(corner, tone, spacing) for corner in every for tone in (0.20, 0.40) for spacing in (5e6, 10e6)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        helds = dict(zip(every, pool.map(lambda corner: held(corner, probed), every)))
        driven = dict(zip(drives, pool.map(lambda task: drive(task[0], netlist, *task[1:]), drives)))
        tried = [(name, corner) for name in variants for corner in VARIANT_POINTS]
        compared = dict(zip(tried, pool.map(lambda task: drive(task[1], variants[task[0]], 0.40, 10e6, task[0]),
                                            tried)))

    limits = generator.load_limits()
    corners = generator.locked_corners(limits)
    runs = generator.Runs(RUN / "transfer", JOBS)
    point, table, _ = generator.driver_coefficients(runs, corners)
    print(f"run {RUN}/transfer, eq. (6) at {point:.3f} V, and {RUN}/held, B held on with X at {FORCE_V} V, "
          f"at each locked corner's own point")
    print(f"  {'corner':<28} {'eq. (6) V':>9} {'VQ0 V':>7} {'B held V':>8} {'beta':>7} {'b_v V':>7}")
    for name, corner in corners.items():
        figures = helds.get(corner) or held(corner, probed)
        shown = f"{table[name]['b_eq6']:9.4f}" if table[name]["b_eq6"] is not None else f"{'refused':>9}"
        b_v = drive(corner, netlist, 0.20, 5e6)["b_v"]
        print(f"  {corner.name:<28} {shown} {figures['vq0_v']:7.4f} {figures['b_held_v']:8.4f} "
              f"{figures['beta']:7.4f} {b_v:7.4f}")

    betas = [(figures["beta"], corner.name) for corner, figures in helds.items()]
    drops = [(figures["ms_drop_mv"], corner.name) for corner, figures in helds.items()]
    print(f"run {RUN}/held, every corner and crossing at both supply and temperature ends: beta "
          f"{min(betas)[0]:.4f} ({min(betas)[1]}) to {max(betas)[0]:.4f} ({max(betas)[1]}); MS drops "
          f"{min(drops)[0]:.1f} mV to {max(drops)[0]:.1f} mV ({max(drops)[1]})")

    print(f"run {RUN}/twotone, 0.40 V tones 10 MHz apart: kick in mV and edge gap in ps of three switches")
    print(f"  {'point':<28} " + " ".join(f"{name:>22}" for name in variants))
    for corner in VARIANT_POINTS:
        cells = [compared[(name, corner)] for name in variants]
        print(f"  {corner.name:<28} " + " ".join(f"{cell['kick_mv']:11.2f} {cell['edge_gap_ps']:10.0f}" for cell in cells))

    print(f"run {RUN}/twotone, every corner and crossing at both ends, 0.20 V and 0.40 V tones, 5 MHz and 10 MHz")
    print(f"  {'point':<28} {'kick mV':>8} {'gap ps':>7} {'GS tail ps':>10} {'gap on ps':>9} {'GS head ps':>10} "
          f"{'vmax V':>7} {'b_v V':>7}  (worst over tones and spacings)")
    for corner in every:
        rows = [driven[(corner, tone, spacing)] for tone in (0.20, 0.40) for spacing in (5e6, 10e6)]
        print(f"  {corner.name:<28} {max(row['kick_mv'] for row in rows):8.2f} "
              f"{min(row['edge_gap_ps'] for row in rows):7.0f} {max(row['gs_tail_ps'] for row in rows):10.0f} "
              f"{min(row['edge_gap_on_ps'] for row in rows):9.0f} {max(row['gs_head_ps'] for row in rows):10.0f} "
              f"{max(row['vmax_v'] for row in rows):7.4f} "
              f"{min(row['b_v'] for row in rows):7.4f}")
    kicks = [(figures["kick_mv"], corner.name, tone, spacing) for (corner, tone, spacing), figures in driven.items()]
    gaps = [(figures["edge_gap_ps"], corner.name, tone, spacing) for (corner, tone, spacing), figures in driven.items()]
    gaps_on = [(figures["edge_gap_on_ps"], corner.name, tone, spacing)
               for (corner, tone, spacing), figures in driven.items()]
    top = max(kicks)
    least = min(gaps)
    print(f"  kick {min(kicks)[0]:.2f} mV to {top[0]:.2f} mV (most at {top[1]}, {top[2]:g} V, {top[3] / 1e6:g} MHz); "
          f"edge gap {least[0]:.0f} ps (least at {least[1]}, {least[2]:g} V, {least[3] / 1e6:g} MHz) to "
          f"{max(gaps)[0]:.0f} ps; GS reaches VDD - {TAIL_VTP_V:g} V at most "
          f"{max(figures['gs_tail_ps'] for figures in driven.values()):.0f} ps after half its swing")
    least_on = min(gaps_on)
    print(f"  edge gap at the start {least_on[0]:.0f} ps (least at {least_on[1]}, {least_on[2]:g} V, "
          f"{least_on[3] / 1e6:g} MHz) to {max(gaps_on)[0]:.0f} ps; GS leaves VDD - {TAIL_VTP_V:g} V at most "
          f"{max(figures['gs_head_ps'] for figures in driven.values()):.0f} ps before half its swing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
