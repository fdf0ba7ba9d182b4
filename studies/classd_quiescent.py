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
    "RS and the VQ0 tap":                 ("XPRS",),
    "reference core, PA, PB and PR":      ("XPA", "XPB", "XPR"),
    "core amplifier":                     ("XCPA", "XCPB", "XCTB"),
    "unit amplifier":                     ("XRPD", "XRPO", "XRTB"),
    "start-up":                           ("XSU2", "XSU6"),
    "nfet bias diode":                    ("XPNG",),
    "VQBUF amplifier":                    ("XQSA", "XQSB"),
    "VQBUF source into the rail":         ("XPSRC",),
    "detector replica and cascode bias":  ("XPM1R", "XPCB"),
    "detector M1 through ITH":            ("XITH", "XIH"),
    "MBP on MSR and its drain replica":   ("XMSR", "XPTOP", "XBPD", "XBPO"),
    "inverters and gates":                ("XINV", "XNOR", "XNAND", "XEN"),
    "MS open, leaking through M2":        ("XMS",),
}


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
               expect=("step_mv", "peak_mv", "dip_mv", "settle_ns"))


def vbp_step_run(corner, netlist):
    """VBP after 2 uA is stepped into rep, the drain node of MBP's replica."""
    stepped = netlist.replace(".ends classd_bias", "Istep 0 rep pulse(0 2u 2u 1n 1n 10u 20u)\n.ends classd_bias")
    deck = standalone(classd_bias.bench("dc"), corner, stepped)
    deck = deck.replace(".control\nop\n", ".control\ntran 1n 6u\n"
                        "meas tran vbefore avg v(xdut.vbp) from=1.5u to=1.9u\n"
                        "meas tran vafter avg v(xdut.vbp) from=5.5u to=5.9u\n"
                        "meas tran vhigh max v(xdut.vbp) from=2u to=5u\n"
                        "let vbp_step_mv = (vafter - vbefore) * 1e3\n"
                        "let vbp_overshoot_pct = (vhigh - vafter) / (vafter - vbefore) * 100\n")
    deck = deck.replace("print vq_v iq_ua vqbuf_offset_mv", "print vbp_step_mv vbp_overshoot_pct")
    return run(deck, RUN / "vbp" / corner.name, expect=("vbp_step_mv", "vbp_overshoot_pct"))


def b_ready_run(corner, netlist):
    """Time after a 1 us ramp of VDD from 0 V at which OUT first stands 0.15 V above VQ, with X held
    at VSS so that the injection is asked for from the start, and when su let go."""
    held = netlist.replace(".ends classd_bias", "Vhold X VSS 0\n.ends classd_bias")
    deck = standalone(classd_bias.bench("powerup"), corner, held)
    start = deck.index(".control")
    deck = deck[:start] + "\n".join([
        ".control",
        "alterparam tramp=1u",
        "reset",
        "tran 10n 80u uic",
        "meas tran su_low_s when v(xdut.su)=0.6 fall=1",
        "let lift = v(out) - v(vq)",
        "meas tran b_ready_s when lift=0.15 rise=1",
        "meas tran peak_v max v(out)",
        "let su_low_us = su_low_s * 1e6",
        "let b_ready_us = b_ready_s * 1e6",
        "print su_low_us b_ready_us peak_v",
        ".endc",
        ".end",
    ]) + "\n"
    return run(deck, RUN / "ready" / corner.name, expect=("su_low_us", "b_ready_us", "peak_v"))


def collapse_run(corner, netlist):
    """Lowest VBP, pc, pg and pg_z when VDD falls from its level to 0 V in 10 ns."""
    deck = standalone(classd_bias.bench("dc"), corner, netlist)
    deck = deck.replace("Vsupply vdd 0 {vdd}", "Vsupply vdd 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)")
    probes = {"vbp": "xdut.vbp", "pc": "xdut.pc", "pg": "xdut.pg", "pg_z": "xdut.pg_z"}
    lines = [f"meas tran {name}_min min v({node}) from=19u to=25u" for name, node in probes.items()]
    deck = deck.replace(".control\nop\n", ".control\ntran 2n 25u\n" + "\n".join(lines) + "\n")
    deck = deck.replace("print vq_v iq_ua vqbuf_offset_mv", "print " + " ".join(f"{name}_min" for name in probes))
    return run(deck, RUN / "collapse" / corner.name, expect=tuple(f"{name}_min" for name in probes))


def rectification_run(corner, netlist, amplitude):
    """Average M1 current with X held at 1.0 V, for one tone on RFIN."""
    held = netlist.replace("XMC X det_c det_d", "XMC xhold det_c det_d")
    held = held.replace(".ends classd_bias", "Vhold xhold 0 1.0\n.ends classd_bias")
    deck = standalone(classd_bias.bench("dc"), corner, held)
    deck = deck.replace("Vrfin rfin 0 0", f"Vrfin rfin 0 sin(0 {amplitude} 1.85e9)")
    deck = deck.replace(".control\nop\n", ".control\ntran 5p 40n\n"
                        "meas tran i1 avg v.xdut.vhold#branch from=20n to=40n\n"
                        "let i1_ua = abs(i1) * 1e6\n")
    deck = deck.replace("print vq_v iq_ua vqbuf_offset_mv", "print i1_ua")
    return run(deck, RUN / "detector" / f"{corner.name}_{amplitude:g}", expect=("i1_ua",))["i1_ua"]


def main():
    netlist = classd_bias.schematic()
    names = classd_bias.supply_pfets(netlist)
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
    for branch in [*BRANCHES, "total"]:
        current, where = worst[branch]
        print(f"  {branch:<38} {current:7.1f} uA  at {where}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        steps = list(pool.map(lambda corner: (corner, step_run(corner, netlist, 0.75e-3)), corners.values()))
    print(f"run {RUN}/step, 0.75 mA into VQ for 400 ns")
    for corner, figures in steps:
        print(f"  {corner.name:<26} settled step {figures['step_mv']:6.2f} mV, peak {figures['peak_mv']:6.2f} mV above it,"
              f" dip {figures['dip_mv']:6.2f} mV at release, within 5 % after {figures['settle_ns']:6.1f} ns")

    with ThreadPoolExecutor(max_workers=2) as pool:
        vbp = list(pool.map(lambda corner: (corner, vbp_step_run(corner, netlist)), corners.values()))
    print(f"run {RUN}/vbp, 2 uA stepped into rep")
    for corner, figures in vbp:
        print(f"  {corner.name:<26} VBP step {figures['vbp_step_mv']:6.2f} mV, overshoot "
              f"{figures['vbp_overshoot_pct']:5.1f} %")

    ready_points = [Corner(base.process, vdd, temp, base.res, base.cap)
                    for base in corners.values() for vdd in (1.35, 1.95) for temp in (-40, 125)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        ready = list(pool.map(lambda corner: (corner, b_ready_run(corner, netlist)), ready_points))
    print(f"run {RUN}/ready, VDD from 0 V in 1 us with X held at VSS")
    for corner, figures in sorted(ready, key=lambda item: -item[1]["b_ready_us"])[:5]:
        print(f"  {corner.name:<26} su low at {figures['su_low_us']:5.2f} us, OUT 0.15 V above VQ at "
              f"{figures['b_ready_us']:5.2f} us, highest OUT {figures['peak_v']:.3f} V")
    latest = max(ready, key=lambda item: item[1]["b_ready_us"])
    highest = max(ready, key=lambda item: item[1]["peak_v"])
    print(f"  latest of {len(ready)} points {latest[1]['b_ready_us']:.2f} us at {latest[0].name}; highest OUT "
          f"{highest[1]['peak_v']:.3f} V at {highest[0].name}")

    collapse_points = [Corner(base.process, 1.95, temp, base.res, base.cap)
                       for base in corners.values() for temp in (-40, 125)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        collapsed = list(pool.map(lambda corner: (corner, collapse_run(corner, netlist)), collapse_points))
    print(f"run {RUN}/collapse, VDD from 1.95 V to 0 V in 10 ns, lowest voltage of each capacitor's node")
    for node in ("vbp", "pc", "pg", "pg_z"):
        corner, figures = min(collapsed, key=lambda item: item[1][f"{node}_min"])
        print(f"  {node:<5} {figures[f'{node}_min']:+.3f} V at {corner.name}")

    amplitudes = (0.0, 0.05, 0.1, 0.2, 0.4)
    tasks = [(corner, amplitude) for corner in corners.values() for amplitude in amplitudes]
    with ThreadPoolExecutor(max_workers=2) as pool:
        currents = list(pool.map(lambda task: rectification_run(task[0], netlist, task[1]), tasks))
    print(f"run {RUN}/detector, M1 current for one 1.85 GHz tone, X held at 1.0 V")
    for index, corner in enumerate(corners.values()):
        row = currents[index * len(amplitudes):(index + 1) * len(amplitudes)]
        ratios = "  ".join(f"{amplitude:.2f} V: {value / row[0]:.2f}" for amplitude, value in zip(amplitudes[1:], row[1:]))
        print(f"  {corner.name:<26} I1q {row[0]:5.1f} uA  {ratios}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
