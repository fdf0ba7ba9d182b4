# ----------------------------------------------------------------------------
# plot.py    G1 to G3 of the bench driver against the gate voltage
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .generator import BIAS_V, NOMINAL_TONE_V  # noqa: E402


def plot(table, out):
    data = np.loadtxt(table)
    voltage = data[:, 0]
    top = BIAS_V + 2 * NOMINAL_TONE_V
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(5.0, 5.2), dpi=90)
    labels = ("G1, mA/V", "G2, mA/V$^2$", "G3, mA/V$^3$")
    for index, (axis, label) in enumerate(zip(axes, labels)):
        axis.plot(voltage, data[:, index + 1] * 1e3, color="black", linewidth=1.0)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.axvspan(BIAS_V - 2 * NOMINAL_TONE_V, top, color="0.9")
        axis.axvline(top, color="black", linestyle=":", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    # G2 and G3 span four decades between the knee and the top of the swing
    for axis in axes[1:]:
        axis.set_yscale("symlog", linthresh=0.1)
    axes[-1].set_xlabel("CS gate voltage, V")
    axes[0].set_title("bench driver, tt, 27 C, 1.5 V; shaded: nominal swing", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coabias.sizing.plot")
    parser.add_argument("--table", default="build/sizing/coefficients_tt.txt")
    parser.add_argument("--out", default="doc/figures/sizing_coefficients.png")
    args = parser.parse_args(argv)
    if not Path(args.table).is_file():
        print(f"plot: no table {args.table}; run the sizing generator first", file=sys.stderr)
        return 2
    plot(args.table, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
