# ----------------------------------------------------------------------------
# ngspice.py    batch ngspice runner on the sky130 kit models
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("low", "nom", "high")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("Error", "error:", "Fatal", "fatal", "could not find a valid modelname",
            "doAnalyses:", "simulation(s) aborted", "no such vector")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str = "tt"
    vdd: float = 1.5
    temp: float = 27
    res: str = "nom"
    cap: str = "nom"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for name in ("res", "cap"):
            if getattr(self, name) not in SPREADS:
                raise ValueError(f"{name} = {getattr(self, name)!r} is not one of {', '.join(SPREADS)}")

    @property
    def name(self):
        return f"{self.process}_{self.vdd:g}v_{self.temp:g}c_r{self.res}_c{self.cap}"


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not (root / "sky130.lib.spice").is_file():
        raise FileNotFoundError(f"sky130 model library not found under {root}")
    return root


def model_header(corner, mismatch=False):
    """Model includes for one corner, composed from the kit's own parameter files."""
    root = kit_root()
    spread = {"nom": "typical", "low": "low", "high": "high"}
    res, cap = spread[corner.res], spread[corner.cap]
    if (res == "typical") != (cap == "typical"):
        raise ValueError("the kit pairs a nominal res corner only with a nominal cap corner")
    rescap = f"res_{res}__cap_{cap}"
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {root}/continuous/parameters_fet_{corner.process}.spice",
        f".include {root}/continuous/parameters_res_{corner.res}.spice",
        f".include {root}/continuous/parameters_cap_{corner.cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {root}/continuous/models_{part}.spice")
    lines += [
        f".include {root}/corners/{corner.process}.spice",
        f".include {root}/corners/{corner.process}/specialized_cells.spice",
        f".include {root}/rescap/{rescap}.spice",
        f".include {root}/rescap/{rescap}__lin.spice",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """The last value printed under each name."""
    return {name: values[-1] for name, values in figure_lists(text).items()}


def figure_lists(text):
    """Every value printed under each name, in order, for decks that print a name more than once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"figure line not a number: {line.strip()!r}") from None
            figures.setdefault(match.group(1).lower(), []).append(value)
    return figures


def run(deck, folder, expect=()):
    """Run one deck in its own folder and return the figures it prints."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if any(sign in line for sign in FAILURES)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder}: {bad[:3] or result.returncode}")
    figures = parse_figures(log)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return figures
