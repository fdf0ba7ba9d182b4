# ----------------------------------------------------------------------------
# command.py    sign-off command benches: environment and crossed corners
# ----------------------------------------------------------------------------
import os
import re
from pathlib import Path

SPREADS = {"low": "low", "nom": "typical", "high": "high"}


class BenchError(RuntimeError):
    """A command bench that cannot run as asked."""


def environment():
    """The header, the cell netlist and the run folder that sign-off hands a command."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by sign-off: {', '.join(missing)} unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return header, netlist, folder


def parameters():
    """Bench parameters that sign-off sets as SIGNOFF_<NAME>, beyond the corner's own."""
    own = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "RES", "CAP", "HBT", "HEADER", "NETLIST", "DIR"}
    return {name[8:].lower(): value for name, value in os.environ.items()
            if name.startswith("SIGNOFF_") and name[8:] not in own and value}


INCLUDES = [
    ("res", re.compile(r"(continuous/parameters_res_)(low|nom|high)(\.spice)")),
    ("cap", re.compile(r"(continuous/parameters_cap_)(low|nom|high)(\.spice)")),
    ("rescap", re.compile(r"(rescap/res_)(low|typical|high)(__cap_)(low|typical|high)(\.spice)")),
    ("rescap_lin", re.compile(r"(rescap/res_)(low|typical|high)(__cap_)(low|typical|high)(__lin\.spice)")),
]


def crossed_header(text, spread):
    """The header with the poly and capacitor corner set to spread, the process and every other
    line kept. The header must hold each of the four res and cap includes exactly once, at a
    spread other than the one asked for."""
    if spread not in SPREADS:
        raise BenchError(f"spread {spread!r} is not one of {', '.join(SPREADS)}")
    kit = SPREADS[spread]
    lines = text.splitlines()
    for name, pattern in INCLUDES:
        places = [index for index, line in enumerate(lines)
                  if line.lower().startswith(".include") and pattern.search(line)]
        if len(places) != 1:
            raise BenchError(f"the header holds {len(places)} {name} includes, not one")
        line = lines[places[0]]
        match = pattern.search(line)
        now = match.group(2)
        if now in (spread, kit):
            raise BenchError(f"the header is already at {name} {now}, so {spread} is no crossing")
        if name.startswith("rescap"):
            new = f"{match.group(1)}{kit}{match.group(3)}{kit}{match.group(5)}"
        else:
            new = f"{match.group(1)}{spread}{match.group(3)}"
        lines[places[0]] = line[:match.start()] + new + line[match.end():]
    return "\n".join(lines) + "\n"
