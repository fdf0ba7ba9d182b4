# ----------------------------------------------------------------------------
# classd_fault_draw.py    figures moved by the survivors of the fault draw
# ----------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coabias.blocks import classd_bias
from coabias.sim import loop
from coabias.sim.deck import standalone
from coabias.post import twotone
from coabias.post.spread import three_sigma
from coabias.sim.ngspice import Corner, model_header, run
from coabias.sizing.generator import load_limits, locked_corners

RUN = Path("build/studies/classd_fault_draw")
JOBS = int(os.environ.get("JOBS", 2))


def scaled(netlist, instance, key, factor):
    """The netlist with one instance's w= or l= scaled."""
    pattern = re.compile(rf"^({re.escape(instance)} .*\b{key}=)([0-9.eE+-]+)", re.M)
    found = pattern.search(netlist)
    if not found:
        raise ValueError(f"no {key}= on {instance}")
    return pattern.sub(lambda match: f"{match.group(1)}{float(match.group(2)) * factor:g}", netlist, count=1)


def wider_bar(netlist, instance):
    """One poly bar at the kit's next width, twice the drawn one."""
    widths = {"0p35": "0p69", "0p69": "1p41", "1p41": "2p85", "2p85": "5p73"}
    pattern = re.compile(rf"^({re.escape(instance)} .*res_high_po_)(\dp\d\d)", re.M)
    found = pattern.search(netlist)
    if not found:
        raise ValueError(f"no poly bar {instance}")
    return pattern.sub(lambda match: match.group(1) + widths[match.group(2)], netlist, count=1)


def one_more_bar(netlist, instance):
    """A copy of one poly bar beside it, between the same nets."""
    pattern = re.compile(rf"^{re.escape(instance)} (.*res_high_po_.*)$", re.M)
    found = pattern.search(netlist)
    if not found:
        raise ValueError(f"no poly bar {instance}")
    return netlist.replace(found.group(0), f"{found.group(0)}\n{instance}_added {found.group(1)}", 1)


# the survivors of the draws of seed 20261223 and 20261224
FAULTS = {
    "XRLR1 length x2": lambda netlist: scaled(netlist, "XRLR1", "l", 2),
    "XR212 width x2":  lambda netlist: wider_bar(netlist, "XR212"),
    "XENB width x0.5": lambda netlist: scaled(netlist, "XENB", "w", 0.5),
    "XEND width x2":   lambda netlist: scaled(netlist, "XEND", "w", 2),
    "XRQ3 one more bar": lambda netlist: one_more_bar(netlist, "XRQ3"),
}

# the rows of the rail that RQ exists to set, run whole on that fault
RAIL_FAULT = "XRQ3 one more bar"
RAIL_SUPPLIES = (1.35, 1.95)
RAIL_TEMPERATURES = (-40, 125)
RAIL_WORST = Corner("sf", 1.35, 125, "high", "high")
RAIL_SAMPLES = 40

# figures and the points they are read at
CROSSED = {"vq_low": Corner("sf", 1.35, 30, "high", "high"), "vq_high": Corner("fs", 1.95, 125, "low", "low")}


def measure(netlist, folder):
    corners = locked_corners(load_limits())
    tasks = []
    for corner in [*corners.values(), *CROSSED.values()]:
        tasks.append(("dc", corner, ""))
    for corner in corners.values():
        tasks.append(("twotone", corner, "tone_v=0.20 cload=20p spacing_hz=5e6"))
        tasks.append(("powerup", corner, ""))
        tasks.append(("loop_vbp", corner, ""))
    tasks.append(("twotone", corners["fs"], "tone_v=0.40 cload=20p spacing_hz=10e6"))

    def one(task):
        bench, corner, parameters = task
        place = folder / f"{bench}_{corner.name}_{parameters.replace(' ', '_')}"
        if bench == "loop_vbp":
            place.mkdir(parents=True, exist_ok=True)
            (place / "header.sp").write_text(model_header(corner))
            net, values, state = loop.LOOPS["vbp"]["inject_0p"]
            return task, loop.run_case("inject_0p", net, values, state, place / "header.sp", netlist, place)
        figures = run(standalone(classd_bias.bench(bench), corner, netlist, parameters), place)
        if bench == "twotone":
            figures.update({name: value for name, value in twotone.figures(place).items()
                            if not isinstance(value, list)})
        return task, figures

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(one, tasks))


FIGURES = {
    "dc": ("vq_v", "iq_ua", "vqbuf_offset_mv"),
    "twotone": ("b_v", "vmax_v", "kick_mv", "edge_gap_ps", "edge_gap_on_ps"),
    "powerup": ("vq_v", "peak_v"),
    "loop_vbp": ("pm_deg", "drain_gap_mv"),
}
SCALE = {"vq_v": 1e3, "b_v": 1e3, "vmax_v": 1e3, "peak_v": 1e3}
UNITS = {"iq_ua": "uA", "pm_deg": "deg", "edge_gap_ps": "ps", "edge_gap_on_ps": "ps"}


def rail_rows(netlist, folder):
    """Least phase margin of the rail loop over its cases at the locked corners and supply and
    temperature ends, and mean + 3 sigma of zrail at rest at its worst point."""
    corners = locked_corners(load_limits())
    points = [Corner(corner.process, vdd, temp, corner.res, corner.cap)
              for corner in corners.values() for vdd in RAIL_SUPPLIES for temp in RAIL_TEMPERATURES]

    def margin(point):
        place = folder / "loop_rail" / point.name
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.sp").write_text(model_header(point))
        return min(loop.run_case(name, net, values, state, place / "header.sp", netlist, place / name)["pm_deg"]
                   for name, (net, values, state) in loop.LOOPS["rail"].items())

    def impedance(seed):
        deck = standalone(classd_bias.bench("rail"), RAIL_WORST, netlist)
        deck = deck.replace(".param MC_MM_SWITCH=0", f".param MC_MM_SWITCH=1\n.option seed={seed}", 1)
        return run(deck, folder / "zrail" / f"sample_{seed}", expect=("zrail_rest_ohm",))["zrail_rest_ohm"]

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        margins = list(zip(points, pool.map(margin, points)))
        samples = list(pool.map(impedance, range(1, RAIL_SAMPLES + 1)))
    return min(margins, key=lambda pair: pair[1]), three_sigma(samples)


def main():
    clean = measure(classd_bias.schematic(), RUN / "clean")
    print(f"run {RUN}, schematic, dc at the locked corners and at {', '.join(c.name for c in CROSSED.values())}; "
          "twotone 0.20 V 5 MHz, power-up and the VBP loop injecting at the locked corners; twotone 0.40 V "
          "10 MHz at fs")
    for name, patch in FAULTS.items():
        faulted = measure(patch(classd_bias.schematic()), RUN / name.replace(" ", "_"))
        moves = {}
        for (task, before), (_, after) in zip(clean, faulted):
            bench, corner, parameters = task
            for figure in FIGURES[bench]:
                if figure in before and figure in after:
                    key = f"{bench}.{figure}" + (" 0.40 V" if "0.40" in parameters else "")
                    move = (after[figure] - before[figure]) * SCALE.get(figure, 1)
                    moves.setdefault(key, []).append((move, corner.name))
        print(f"  {name}")
        for key, values in moves.items():
            low, high = min(values), max(values)
            unit = UNITS.get(key.split(".")[1].split()[0], "mV")
            print(f"    {key:<24} {low[0]:+9.3f} to {high[0]:+9.3f} {unit:<4} (least at {low[1]}, most at {high[1]})")

    print(f"run {RUN}/rail, pm_rail over its cases at the locked corners and both supply and temperature ends, "
          f"and zrail at rest over {RAIL_SAMPLES} samples at {RAIL_WORST.name}, the point of zrail_3sigma")
    for name, netlist in (("without the fault", classd_bias.schematic()),
                          (RAIL_FAULT, FAULTS[RAIL_FAULT](classd_bias.schematic()))):
        (point, least), spread = rail_rows(netlist, RUN / "rail" / name.replace(" ", "_"))
        print(f"  {name:<20} pm_rail least {least:.2f} deg at {point.name}; zrail mean {spread.mean:.3f} ohm, "
              f"sigma {spread.sigma:.3f} ohm, mean + 3 sigma {spread.high:.3f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
