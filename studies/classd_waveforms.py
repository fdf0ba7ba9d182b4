# ----------------------------------------------------------------------------
# classd_waveforms.py    two-tone and fall waveforms of classd_bias
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coabias.blocks import classd_bias  # noqa: E402
from coabias.sim.deck import standalone  # noqa: E402
from coabias.sim.ngspice import Corner, run  # noqa: E402

RUN = Path("build/studies/classd_waveforms")
FIGURES = Path("doc/figures")
PROBES = "v(out) v(vq) v(xdut.x) v(xdut.gs) v(xdut.g3)"


def traces(name, parameters, corner):
    netlist = classd_bias.schematic()
    deck = standalone(classd_bias.bench(name), corner, netlist, parameters)
    # the traces are written before linearize, which leaves only OUT in the plot
    anchor = "linearize" if "linearize" in deck else ".endc"
    deck = deck.replace(anchor, f"wrdata traces.txt {PROBES}\n{anchor}", 1)
    folder = RUN / name
    figures = run(deck, folder)
    data = np.loadtxt(folder / "traces.txt")
    return figures, data[:, 0] * 1e9, data[:, 1::2]


def plot(time, signals, title, out, window):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2), dpi=90,
                                gridspec_kw={"height_ratios": [2, 1]})
    keep = (time >= window[0]) & (time <= window[1])
    axes[0].plot(time[keep], signals[keep, 0], color="black", linewidth=0.9, label="OUT")
    axes[0].plot(time[keep], signals[keep, 1], color="0.55", linewidth=0.9, label="VQ")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="lower right")
    axes[0].set_title(title, fontsize=9)
    for column, label, style in ((2, "X", "-"), (3, "GS", "--"), (4, "G3", ":")):
        axes[1].plot(time[keep], signals[keep, column], linestyle=style, linewidth=0.8, label=label)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time, ns")
    axes[1].legend(fontsize=7, loc="upper right", ncol=3)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    corner = Corner()
    FIGURES.mkdir(parents=True, exist_ok=True)
    figures, time, signals = traces("twotone", "tone_v=0.2 spacing_hz=5e6 cload=20p", corner)
    print(f"run {RUN}/twotone, tt, 0.20 V tones 5 MHz apart: " +
          ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    plot(time, signals, "two tones of 0.20 V, 5 MHz apart, tt, 27 C, 1.5 V", FIGURES / "classd_twotone.png", (0, 380))
    figures, time, signals = traces("fall", "tone_v=0.2 cload=20p", corner)
    print(f"run {RUN}/fall, tt, one 0.40 V tone stopped at 130 ns: " +
          ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    plot(time, signals, "one 0.40 V tone stopped at 130 ns, tt, 27 C, 1.5 V", FIGURES / "classd_fall.png", (100, 180))
    return 0


if __name__ == "__main__":
    sys.exit(main())
