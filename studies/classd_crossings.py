# ----------------------------------------------------------------------------
# classd_crossings.py    classd_bias benches at the crossings of the ranges
# ----------------------------------------------------------------------------
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coabias.blocks import classd_bias
from coabias.post import ramp, supply, twotone
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, figure_lists, run

RUN = Path("build/studies/classd_crossings")
LIMITS = Path("signoff/classd_bias.limits.toml")
OWN = Path("signoff/classd_bias.toml")
JOBS = 8
SUPPLY_START = 1.35

# crossing points: (group, process, vdd, temp, res and cap)
SLOW_COLD = [("slow, cold", process, vdd, -40, "high") for process in ("ss", "fs") for vdd in (1.35, 1.95)]
FAST_HOT = [("fast, hot, low supply", process, 1.35, 125, "low") for process in ("ff", "sf")]
PASSIVES = [("passives against transistors", process, vdd, temp, spread)
            for process, spread in (("ss", "low"), ("fs", "low"), ("ff", "high"), ("sf", "high"))
            for vdd in (1.35, 1.95) for temp in (-40, 125)]
POINTS = SLOW_COLD + FAST_HOT + PASSIVES

# bench runs of each point: (tag, bench, parameters)
RUNS = [
    ("dc",      "dc",      ""),
    ("nominal", "twotone", "tone_v=0.2 spacing_hz=5e6 cload=20p"),
    ("weak",    "twotone", "tone_v=0.05 spacing_hz=5e6 cload=20p"),
    ("strong",  "twotone", "tone_v=0.4 spacing_hz=5e6 cload=20p"),
    ("fall",    "fall",    "tone_v=0.2 cload=20p"),
    ("powerup", "powerup", ""),
    ("ramp",    "ramp",    ""),
    ("rail",    "rail",    ""),
    ("supply",  "supply",  ""),
]

# table columns: (row, run tag, figure, how two printed values are read)
COLUMNS = [
    ("vq",           "dc",      "vq_v",       "last"),
    ("iq",           "dc",      "iq_ua",      "last"),
    ("b_swing",      "nominal", "b_v",        "last"),
    ("r_ratio",      "nominal", "r_ratio",    "last"),
    ("ripple",       "weak",    "ripple_mv",  "last"),
    ("vout_max",     "strong",  "vmax_v",     "last"),
    ("fall",         "fall",    "t90_10_ns",  "last"),
    ("rail_return",  "fall",    "rail_pct",   "last"),
    ("vq_powerup",   "powerup", "vq_v",       "both"),
    ("powerup_peak", "powerup", "peak_v",     "both"),
    ("edges",        "ramp",    "edges",      "last"),
    ("zrail",        "rail",    "zrail_ohm",  "both"),
    ("supply_step",  "supply",  "settled_v",  "all"),
]


def limits():
    rows = {}
    for path in (LIMITS, OWN):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows.setdefault(row["name"], (row.get("min"), row.get("max"), row.get("stretch", False)))
    return rows


def corner_of(point):
    _, process, vdd, temp, spread = point
    return Corner(process, vdd, temp, spread, spread)


# benches whose figures come partly from a post script
POSTS = {"twotone": twotone.figures, "ramp": ramp.figures, "supply": supply.figures}


def one_run(point, tag, bench, parameters, netlist):
    corner = corner_of(point)
    deck = standalone(classd_bias.bench(bench), corner, netlist, parameters)
    folder = RUN / corner.name / tag
    run(deck, folder)
    figures = figure_lists((folder / "run.log").read_text())
    if bench in POSTS:
        figures.update({name: value if isinstance(value, list) else [value]
                        for name, value in POSTS[bench](folder).items()})
    return figures


def runs_at(tag, point):
    """The supply bench starts from the low end of the supply and steps to the high end."""
    return tag != "supply" or point[2] == SUPPLY_START


def judge(value, bounds):
    low, high, stretch = bounds
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "" if inside else (" (stretch)" if stretch else " MISS")


def main():
    rows = limits()
    netlist = classd_bias.schematic()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {(point, tag): pool.submit(one_run, point, tag, bench, parameters, netlist)
                   for point in POINTS for tag, bench, parameters in RUNS if runs_at(tag, point)}
        results = {key: future.result() for key, future in futures.items()}

    RUN.mkdir(parents=True, exist_ok=True)
    lines = [f"classd_bias crossing runs on the schematic (run {RUN})",
             "point | " + " | ".join(name for name, *_ in COLUMNS)]
    misses = []
    for point in POINTS:
        cells = []
        for name, tag, figure, reading in COLUMNS:
            if (point, tag) not in results:
                cells.append("-")
                continue
            values = results[(point, tag)][figure]
            shown = {"both": values, "all": [min(values), max(values)]}.get(reading, values[-1:])
            verdicts = [judge(value, rows[name]) for value in shown]
            cells.append(" / ".join(f"{value:.4g}{verdict}" for value, verdict in zip(shown, verdicts)))
            if any(verdict == " MISS" for verdict in verdicts):
                misses.append(f"{corner_of(point).name}: {name} {cells[-1]}")
        lines.append(f"{point[0]}: {corner_of(point).name} | " + " | ".join(cells))
    lines.append(f"binding misses: {len(misses)}")
    lines += [f"  {miss}" for miss in misses]
    (RUN / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
