# ----------------------------------------------------------------------------
# magic.py    layout cell and its Magic Tcl writer
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .geometry import Rect, bounding

# Magic layer names that the primitives may paint
LAYERS = {
    "ndiff", "pdiff", "ndc", "pdc", "psd", "nsd", "psc", "nsc",
    "nfetlvt", "pfetlvt", "poly", "pc",
    "li", "mcon", "m1", "via1", "m2", "via2", "m3",
    "nwell", "dnwell", "xhrpoly", "xpc",
}

METALS = {"li", "m1", "m2", "m3"}

# lines that mean the script stopped short, though Magic exits 0
MAGIC_ERRORS = ("Error parsing", "Error while reading", "invalid command", "couldn't read file")


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, rect):
        if layer not in LAYERS:
            raise ValueError(f"{layer!r} is not a layer the primitives paint")
        self.shapes.append((layer, rect))
        return rect

    def label(self, text, layer, rect):
        if layer not in METALS or layer == "li":
            raise ValueError(f"port {text} must sit on metal, not {layer}")
        if not any(kind == layer and shape.contains(rect) for kind, shape in self.shapes):
            raise ValueError(f"port {text} is not on drawn {layer}")
        self.labels.append(Label(text, layer, rect))

    def on(self, layer):
        return [rect for kind, rect in self.shapes if kind == layer]

    def bbox(self):
        return bounding(rect for _, rect in self.shapes)

    def ports(self):
        return [label.text for label in self.labels]

    def tcl(self, mag_dir, gds_dir):
        lines = [
            f"# {self.name}, painted by coabias",
            "drc off",
            "snap internal",
            f"load {self.name} -silent",
            "select top cell",
            "erase *",
        ]
        for layer, rect in self.shapes:
            lines.append(f"box {_um(rect)}")
            lines.append(f"paint {layer}")
        for index, label in enumerate(self.labels, start=1):
            lines.append(f"box {_um(label.rect)}")
            lines.append(f"label {label.text} c {label.layer}")
            lines.append(f"port make {index}")
        # save by bare name, since a path given to save renames the cell
        lines += [
            f"cd {Path(mag_dir)}",
            f"save {self.name}",
            f"gds write {Path(gds_dir) / self.name}.gds",
        ]
        return "\n".join(lines) + "\n"


def _um(rect):
    return " ".join(f"{value / 1000:.3f}um" for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def magicrc():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise FileNotFoundError(f"sky130A magicrc not found at {path}")
    return path


def run_magic(script, workdir):
    """Run one Tcl script in batch Magic; a non-zero exit or a Tcl error fails."""
    if shutil.which("magic") is None:
        raise FileNotFoundError("magic is not on PATH")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script_path = workdir / "run.tcl"
    script_path.write_text(script + "quit -noprompt\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script_path)],
        cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "magic.log").write_text(log)
    if result.returncode != 0 or any(sign in log for sign in MAGIC_ERRORS):
        raise RuntimeError(f"magic failed on {script_path}, see {workdir / 'magic.log'}")
    return log
