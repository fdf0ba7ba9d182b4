# ----------------------------------------------------------------------------
# test_primitive_layouts.py    structural check on the drawn primitives
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from coabias import build
from coabias.cells import PRIMITIVE_CELLS, primitive
from coabias.checks.structure import check_gds, main

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("primitives")
    build.write([primitive(name) for name in PRIMITIVE_CELLS], out)
    return out


@pytest.mark.parametrize("name", sorted(PRIMITIVE_CELLS))
def test_clean_primitive_passes(drawn, name):
    assert check_gds(drawn / "gds" / f"{name}.gds", name, drawn / "schematic" / f"{name}.spice") == []


def test_lvtn_strip_fault_names_cell_gate_and_enclosure(tmp_path, capsys):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "coabias", copy / "coabias", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(FAULTS / "lvtn_strip.patch")], cwd=copy, check=True)
    out = tmp_path / "out"
    subprocess.run([sys.executable, "-m", "coabias.build", "--out", str(out),
                    "pair", "--device", "pfet_01v8_lvt", "--w", "2", "--l", "0.35", "--ratio", "8"],
                   cwd=copy, check=True, capture_output=True)
    name = "pair_pfet_8to1_w2p00_l0p35"
    status = main(["--schematics", str(out / "schematic"), str(out / "gds" / f"{name}.gds")])
    printed = capsys.readouterr().out
    assert status == 1
    assert (f"{name}: lvtn: pfet gate of 0.35 x 2.00 um is enclosed by LVTN by 0.080 um, "
            "under the 0.18 um of lvtn.4b") in printed
