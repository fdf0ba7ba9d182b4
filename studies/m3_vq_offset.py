# ----------------------------------------------------------------------------
# m3_vq_offset.py    M3 fall time against the VQ rail level
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

from coabias.sim.ngspice import Corner, model_header, run
from coabias.templates import render

RUN = Path("build/studies/m3_vq_offset")
CORNER = Corner("fs", 1.35, -40, "high", "high")
LEVELS = (0.738, 0.763, 0.780)
WIDTHS = (160, 200, 240)


LOADS = (667, 450, 350)


def fall(vq, width, rl=667):
    deck = render("study_m3_fall.sp.j2", header=model_header(CORNER), vq=vq, step=0.2,
                  rail_ohm=25, rl_ohm=rl, cload="20p", cwire="1p",
                  fingers=width // 10, finger_w=10, l=0.35)
    folder = RUN / f"w{width}_vq{round(vq * 1000)}_rl{rl}"
    return run(deck, folder, expect=("t90_10_ns",))["t90_10_ns"]


def main():
    print(f"run {RUN}, corner {CORNER.name}, RL 667 ohm, 21 pF, 25 ohm rail")
    print(f"{'W3 um':>6} " + " ".join(f"{'VQ ' + format(vq, '.3f'):>10}" for vq in LEVELS))
    for width in WIDTHS:
        times = [fall(vq, width) for vq in LEVELS]
        print(f"{width:>6} " + " ".join(f"{t:>8.2f}ns" for t in times))
    print(f"W3 160 um, VQ {LEVELS[-1]:.3f} V, RL at res high:")
    for rl in LOADS:
        print(f"{rl:>6} ohm {fall(LEVELS[-1], 160, rl):>8.2f}ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
