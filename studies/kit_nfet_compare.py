# ----------------------------------------------------------------------------
# kit_nfet_compare.py    own 8-finger nfet against the kit generator's
# ----------------------------------------------------------------------------
# The kit's layout is drawn in build/ only, for this comparison, and is never
# committed or used in a block.
import re
import sys
from pathlib import Path

import klayout.db as db

from coabias.layout.magic import run_magic
from coabias.sim.ngspice import Corner, model_header, run
from coabias.templates import render

RUN = Path("build/studies/kit_nfet_compare")
OWN = "mos_nfet_w2p00_l0p35_nf8"
KIT = "kit_nfet_w2_l035_nf8"
BIAS = {"vd": 0.7, "vg": 0.7, "frequency": 1e6}

EXTRACT = """extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {name}.spice
"""

KIT_DRAW = """load {name} -silent
box 0 0 0 0
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {{w 2 l 0.35 nf 8 guard 1}}]
sky130::sky130_fd_pr__nfet_01v8_lvt_draw $parameters
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRCCOUNT [drc list count total]"
save {name}
gds write {name}.gds
"""


def kit_netlist(text):
    """Name the kit cell's nets D, G, S, B: columns alternate S and D from the left."""
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    gates = {device[2] for device in devices}
    bodies = {device[4] for device in devices}
    columns = sorted({device[1] for device in devices} | {device[3] for device in devices},
                     key=lambda net: int(re.match(r"a_(n?\d+)_", net).group(1).replace("n", "-")))
    rename = {net: "G" for net in gates}
    rename.update({net: "B" for net in bodies})
    rename.update({net: "S" if index % 2 == 0 else "D" for index, net in enumerate(columns)})
    lines = []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            line = f".subckt {KIT} D G S B"
        words = [rename.get(word, word) for word in line.split()]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", len(columns)


def area(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(cell).dbbox()
    return box.width() * box.height(), box.width(), box.height()


def capacitance(netlist, cell, folder):
    deck = render("study_cap_ac.sp.j2", header=model_header(Corner()), netlist=netlist, cell=cell, **BIAS)
    return run(deck, folder, expect=("cgd_ff", "cdb_ff"))


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    own_mag = Path("build/mag") / f"{OWN}.mag"
    if not own_mag.is_file():
        print(f"{own_mag} is missing; run make first")
        return 1
    log = run_magic(f"cd {RUN.resolve()}\n" + KIT_DRAW.format(name=KIT) + EXTRACT.format(name=KIT), RUN / "kit")
    kit_drc = int(re.search(r"DRCCOUNT (\d+)", log).group(1))
    run_magic(f"cd {RUN.resolve()}\nload {own_mag.resolve()}\n" + EXTRACT.format(name=OWN), RUN / "own")

    kit_text, kit_columns = kit_netlist((RUN / f"{KIT}.spice").read_text())
    own_text = (RUN / f"{OWN}.spice").read_text()
    own_caps = capacitance(own_text, OWN, RUN / "ac_own")
    kit_caps = capacitance(kit_text, KIT, RUN / "ac_kit")
    own_area = area(Path("build/gds") / f"{OWN}.gds", OWN)
    kit_area = area(RUN / f"{KIT}.gds", KIT)

    print(f"run {RUN}: tt, 27 C, VGS = VDS = 0.7 V, AC at {BIAS['frequency']:g} Hz")
    print(f"{'':28}{'own':>12}{'kit':>12}")
    print(f"{'area um2':28}{own_area[0]:>12.2f}{kit_area[0]:>12.2f}")
    print(f"{'width x height um':28}{own_area[1]:>6.2f}x{own_area[2]:<5.2f}{kit_area[1]:>6.2f}x{kit_area[2]:<5.2f}")
    print(f"{'gate-drain fF':28}{own_caps['cgd_ff']:>12.2f}{kit_caps['cgd_ff']:>12.2f}")
    print(f"{'drain-bulk fF':28}{own_caps['cdb_ff']:>12.2f}{kit_caps['cdb_ff']:>12.2f}")
    print(f"kit cell: {kit_columns} unconnected source and drain columns, Magic full DRC markers {kit_drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
