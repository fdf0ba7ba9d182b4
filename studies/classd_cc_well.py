# ----------------------------------------------------------------------------
# classd_cc_well.py    CC under the strongest drive from a 50 ohm source
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coabias.blocks import classd_bias
from coabias.sim.ngspice import Corner, model_header, run
from coabias.sizing.driver import driver_values
from coabias.templates import render

RUN = Path("build/studies/classd_cc_well")
JOBS = 2
TONE_V = 0.40
SPACING = 5e6

# the former CC, a pfet MOS capacitor with its n-well on RFIN, and that
# well's junction to the substrate, which no MOS model carries: the kit's
# substrate-to-deep-n-well diode at the 300 um2 and 70 um of well estimated
# for it, in the kit's um units, behind an estimated 100 ohm of well and
# contacts, read through Vjunction
FORMER = ("XCC RFIN det_g RFIN RFIN sky130_fd_pr__pfet_01v8_lvt w=10 l=6 m=4\n"
          "Vjunction cc_well RFIN 0\n"
          "RCCWELL cc_well cc_junction 100\n"
          "XCCWELL VSS cc_junction sky130_fd_pr__model__parasitic__diode_ps2dn area=300 perim=70")

# the MIM capacitor has no junction; its bottom plate on met3 sits over
# field oxide, about 35 fF to the substrate for 32 x 32 um, a capacitor only
PLATE = "CCPLATE RFIN VSS 35f"

# candidates for CC, each about 2 pF drawn, read at 1.85 GHz from RFIN with
# det_g held at 0.4 V and 0.6 V above it
CANDIDATES = {
    "nfet in its own p-well, gate on RFIN": "XC det rfin det det sky130_fd_pr__nfet_01v8 w=10 l=6 m=4",
    "nfet in its own p-well, gate on det_g": "XC rfin det rfin rfin sky130_fd_pr__nfet_01v8 w=10 l=6 m=4",
    "MIM, 32 x 32 um": "XC det rfin sky130_fd_pr__cap_mim_m3_1 w=32 l=32",
}
CANDIDATE_DECK = """CC candidate at the carrier
{header}
Vdet det 0 {bias}
Vrf rfin 0 0 ac 1
{device}
.control
ac lin 1 1.85e9 1.85e9
let c_pf = abs(imag(i(vrf))) / (2 * 3.14159265 * 1.85e9) * 1e12
print c_pf
.endc
.end
"""
SPREAD = {"tt": "nom", "ss": "high", "ff": "low", "sf": "low", "fs": "high"}

POINTS = [Corner(process, vdd, temp) for process in ("tt", "ss", "ff", "sf", "fs")
          for vdd in (1.35, 1.95) for temp in (-40, 125)]


def variant(netlist, which):
    """The block's netlist with the present CC and its plate, or with the former CC and its well."""
    lines = netlist.splitlines()
    index = next((number for number, line in enumerate(lines) if line.startswith("XCC ")), None)
    if index is None:
        raise ValueError("the netlist holds no XCC")
    lines[index] = FORMER if which == "former" else lines[index] + "\n" + PLATE
    return "\n".join(lines) + "\n"


def one(corner, which, netlist):
    values = classd_bias.BENCHES["twotone"][1]
    deck = render("study_cc_well.sp.j2", header=model_header(corner), driver=driver_values(),
                  cell=classd_bias.CELL, vdd=corner.vdd, tone_v=TONE_V, spacing=SPACING,
                  quiet=values["quiet"], quiet_settle=values["quiet_settle"], carrier=values["carrier"],
                  step=values["step"], junction=which == "former")
    text = deck.replace(".control", variant(netlist, which) + ".control", 1)
    expect = ("b_v", "source_avg_ua") + (("junction_avg_ua",) if which == "former" else ())
    return run(text, RUN / which / corner.name, expect)


def candidate(name, corner, bias):
    deck = CANDIDATE_DECK.format(header=model_header(corner), bias=bias, device=CANDIDATES[name])
    folder = RUN / "candidates" / f"{list(CANDIDATES).index(name)}_{corner.name}_{bias:g}"
    return run(deck, folder, ("c_pf",))["c_pf"]


def main():
    corners = [Corner(process, 1.5, temp, SPREAD[process], SPREAD[process])
               for process in SPREAD for temp in (-40, 125)]
    picks = [(name, corner, bias) for name in CANDIDATES for corner in corners for bias in (0.4, 0.6)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        values = list(pool.map(lambda pick: candidate(*pick), picks))
    print(f"run {RUN}/candidates, 1.85 GHz, det_g 0.4 V and 0.6 V above RFIN, every process with its res and cap "
          f"corner at -40 C and 125 C")
    for name in CANDIDATES:
        own = [value for (pick, value) in zip(picks, values) if pick[0] == name]
        print(f"  {name:<40} {min(own):.3f} pF to {max(own):.3f} pF")

    netlist = classd_bias.schematic()
    # the former CC only at 125 C, where its junction conducts most; at -40 C the
    # kit's diode in series with RFIN's source stalls ngspice's time step
    tasks = [(corner, "present") for corner in POINTS] + [(corner, "former") for corner in POINTS if corner.temp > 100]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda task: one(task[0], task[1], netlist), tasks))
    print(f"run {RUN}, schematic, two {TONE_V} V tones {SPACING / 1e6:g} MHz apart open-circuit behind 50 ohm, "
          f"20 pF on OUT")
    print(f"  {'CC':<8} {'point':<26} {'rfin min V':>10} {'source avg uA':>14} {'junction avg uA':>16} "
          f"{'junction peak mA':>17} {'b_v V':>7} {'vmax V':>7}")
    for (corner, which), figures in zip(tasks, results):
        junction = (f"{figures['junction_avg_ua']:16.2f} {figures['junction_peak_ma']:17.3f}"
                    if which == "former" else f"{'none':>16} {'none':>17}")
        print(f"  {which:<8} {corner.name:<26} {figures['rfin_min_v']:10.3f} {figures['source_avg_ua']:14.2f} "
              f"{junction} {figures['b_v']:7.4f} {figures['vmax_v']:7.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
