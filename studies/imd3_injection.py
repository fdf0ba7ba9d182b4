# ----------------------------------------------------------------------------
# imd3_injection.py    driver IMD3 under ideal and block injection
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from coabias.blocks import classd_bias  # noqa: E402
from coabias.post.imd3 import improvement, run_sidebands, trace_sidebands  # noqa: E402
from coabias.post.waveform import read_numbers, read_traces  # noqa: E402
from coabias.sim.deck import standalone  # noqa: E402
from coabias.sim.ngspice import model_header, run  # noqa: E402
from coabias.sizing.coefficients import SECOND_TONE, eq6  # noqa: E402
from coabias.sizing.driver import INJECTION_STEP, injection_deck  # noqa: E402
from coabias.sizing.generator import BIAS_V, Runs, driver_coefficients, load_limits, locked_corners  # noqa: E402

RUN = Path("build/studies/imd3_injection")
FIGURE = Path("doc/figures/imd3_injection.png")
JOBS = 8

# tt and the corners of the largest and smallest eq. (6) amplitude
CORNERS = ("tt", "sf", "fs")
AMPLITUDES = np.round(np.arange(0, 0.401, 0.01), 3)
BIASES = np.round(np.arange(0.55, 0.951, 0.05), 3)
THRESHOLD_FINGERS = (13, 14, 16, 19)
BUILT = classd_bias.SIZES["ith_fingers"]
SPACING = 5e6
TONE_V = 0.20
HALF_STEP = "12.5p"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def block_run(name, corner, fingers):
    netlist = classd_bias.schematic({"ith_fingers": fingers})
    parameters = f"tone_v={TONE_V} spacing_hz={SPACING:g} cload=20p"
    deck = standalone(classd_bias.bench("imd3"), corner, netlist, parameters)
    folder = RUN / "block" / f"{name}_ith{fingers}"
    figures = run(deck, folder, expect=("vq_fixed_v", "vquiet"))
    start, stop, spacing, carrier = read_numbers(folder / "window.txt", 4)
    time, (biased, fixed, out) = read_traces(folder / "drivers.txt", 3)
    biased_db = trace_sidebands(time, biased, start, stop, spacing, carrier)
    fixed_db = trace_sidebands(time, fixed, start, stop, spacing, carrier)
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    # the window opens a whole envelope period after the tones start, so
    # phases read from its start are phases against the envelope peak
    level, since = out[inside], time[inside] - start
    first = 2 * np.mean(level * np.exp(-2j * np.pi * spacing * since))
    second = 2 * np.mean(level * np.exp(-4j * np.pi * spacing * since))
    quiet = figures["vquiet"]
    return {
        "fixed": fixed_db, "biased": biased_db, "improve": improvement(fixed_db, biased_db),
        "shift": level.mean() - quiet, "b_v": level.max() - quiet,
        "amp_df": abs(first), "r_signed": abs(second) / abs(first) * np.cos(np.angle(second) - 2 * np.angle(first)),
        "delay_ns": -np.angle(first) / (2 * np.pi * spacing) * 1e9,
        "duty": np.mean(level > quiet + (level.max() - quiet) / 2),
    }


def driver_run(name, corner, bias, amplitude, ratio, step=INJECTION_STEP):
    folder = RUN / "driver" / name / f"bias{bias:g}_b{amplitude:g}_r{ratio:+.3f}_{step}"
    run(injection_deck(model_header(corner), bias, amplitude, ratio, tone_v=TONE_V, spacing=SPACING, step=step), folder)
    return max(run_sidebands(folder, 1)[0])


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

def plot(sweeps, blocks, coefficients, ratios, corners):
    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(9.0, 3.4), dpi=90)
    for axis, name in zip(axes, CORNERS):
        labels = (f"r = {SECOND_TONE}", "r = the block's |r|", "r = minus the block's |r|")
        for ratio, style, label in zip(ratios[name], ("-", "--", ":"), labels):
            axis.plot(AMPLITUDES, sweeps[(name, ratio)], linestyle=style, color="black", linewidth=0.9, label=label)
        axis.axvline(coefficients[name]["b_eq6"], color="0.5", linewidth=0.8, label="eq. (6), r = 0.33")
        block = blocks[(name, BUILT)]
        axis.plot([block["amp_df"]], [max(block["biased"])], "o", color="black", markersize=4,
                  label="classd_bias")
        axis.set_title(f"{name}, {corners[name].temp:g} C, {corners[name].vdd:g} V", fontsize=9)
        axis.set_xlabel("B, V")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("worse IMD3, dBc")
    axes[1].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(FIGURE)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def main():
    if BUILT not in THRESHOLD_FINGERS:
        raise SystemExit(f"the built ITH of {BUILT} half fingers is not among the runs")
    corners = {name: locked_corners(load_limits())[name] for name in CORNERS}
    _, coefficients, _ = driver_coefficients(Runs(RUN, JOBS), corners)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        block_jobs = {(name, fingers): pool.submit(block_run, name, corners[name], fingers)
                      for name in CORNERS for fingers in THRESHOLD_FINGERS}
        blocks = {key: job.result() for key, job in block_jobs.items()}

        ratios = {}
        for name in CORNERS:
            measured = round(float(abs(blocks[(name, BUILT)]["r_signed"])), 3)
            ratios[name] = (SECOND_TONE, measured, -measured)
        sweep_jobs = {(name, ratio, amplitude): pool.submit(driver_run, name, corners[name], BIAS_V, amplitude, ratio)
                      for name in CORNERS for ratio in ratios[name] for amplitude in AMPLITUDES}
        bias_jobs = {(name, bias): pool.submit(driver_run, name, corners[name], bias, 0.0, 0.0)
                     for name in CORNERS for bias in BIASES}
        like_jobs = {}
        for name in CORNERS:
            block = blocks[(name, BUILT)]
            ratio = round(float(block["r_signed"]), 3)
            amplitude = round(float(block["amp_df"]), 4)
            for shifted in (False, True):
                bias = round(BIAS_V + (float(block["shift"]) if shifted else 0.0), 4)
                like_jobs[(name, shifted)] = pool.submit(driver_run, name, corners[name], bias, amplitude, ratio)
        # the same runs at half the time step, for the solver's share
        half_jobs = {amplitude: pool.submit(driver_run, "tt", corners["tt"], BIAS_V, amplitude, SECOND_TONE, HALF_STEP)
                     for amplitude in (0.0, 0.11)}
        sweeps = {(name, ratio): [sweep_jobs[(name, ratio, amplitude)].result() for amplitude in AMPLITUDES]
                  for name in CORNERS for ratio in ratios[name]}
        bias_sweep = {key: job.result() for key, job in bias_jobs.items()}
        likes = {key: job.result() for key, job in like_jobs.items()}
        halves = {amplitude: job.result() for amplitude, job in half_jobs.items()}

    lines = [f"driver IMD3 under injection, two tones of {TONE_V} V {SPACING / 1e6:g} MHz apart, bias {BIAS_V} V "
             f"(run {RUN})"]
    for name in CORNERS:
        row = coefficients[name]
        lines.append(f"{name}: G2 {row['g2']:.4g} A/V2, G3 {row['g3']:.4g} A/V3")
        for ratio in ratios[name]:
            values = sweeps[(name, ratio)]
            best = int(np.argmin(values))
            at_eq6 = float(np.interp(eq6(row["g2"], row["g3"], abs(ratio)), AMPLITUDES, values))
            lines.append(f"  r {ratio:+.3f}: B=0 {values[0]:.2f} dBc; least {values[best]:.2f} dBc at B "
                         f"{AMPLITUDES[best]:.2f} V; eq. (6) at |r| {eq6(row['g2'], row['g3'], abs(ratio)):.4f} V "
                         f"gives {at_eq6:.2f} dBc")
        lines.append("  fixed bias, no injection: " + ", ".join(
            f"{bias:.2f} V {bias_sweep[(name, bias)]:.2f}" for bias in BIASES))
        for fingers in THRESHOLD_FINGERS:
            block = blocks[(name, fingers)]
            mark = " (as built)" if fingers == BUILT else ""
            lines.append(f"  classd_bias ITH {fingers} half fingers{mark}: fixed {max(block['fixed']):.2f} dBc, biased "
                         f"{max(block['biased']):.2f} dBc, improve {block['improve']:.2f} dB; OUT b_v "
                         f"{block['b_v']:.4f} V, mean shift {block['shift']:.4f} V, high {block['duty'] * 100:.0f} % "
                         f"of the period, amplitude at the spacing {block['amp_df']:.4f} V delayed "
                         f"{block['delay_ns']:.1f} ns, signed r {block['r_signed']:+.3f}")
        lines.append(f"  ideal injection of the block's amplitude and signed r, phase dropped: "
                     f"{likes[(name, False)]:.2f} dBc on {BIAS_V} V, {likes[(name, True)]:.2f} dBc with its mean shift")

    for amplitude, value in halves.items():
        full = sweeps[("tt", SECOND_TONE)][int(np.argmin(abs(AMPLITUDES - amplitude)))]
        lines.append(f"tt, r +0.330, B {amplitude:.2f} V at {HALF_STEP} steps: {value:.2f} dBc against {full:.2f} dBc "
                     f"at {INJECTION_STEP}")

    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    plot(sweeps, blocks, coefficients, ratios, corners)
    return 0


if __name__ == "__main__":
    sys.exit(main())
