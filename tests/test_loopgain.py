# ----------------------------------------------------------------------------
# test_loopgain.py    phase margin of known loops by double injection
# ----------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from coabias.post import loopgain
from coabias.post.waveform import WaveformError
from coabias.sim.ngspice import parse_figures, run

CASES = Path(__file__).parent / "cases"

PM_REF_MIN = next(row["min"] for row in tomllib.loads((Path(__file__).parents[1] / "signoff" / "classd_bias.toml")
                                                       .read_text())["spec"] if row["name"] == "pm_ref")

# RS is half of RL, so the break is loaded from both sides
LOOP = {"gm": 1e-3, "r1": 100e3, "c1": 10e-12, "rs": 50e3, "rl": 100e3, "cl": 0.30e-12}
LOOP_NEAR_45 = dict(LOOP, cl=0.72e-12)


def analytic_margin(gm, r1, c1, rs, rl, cl):
    """Phase margin and crossover of T = gm R1 / (1 + s R1 C1) * ZL / (ZL + RS)."""
    gain = gm * r1 * rl / (rl + rs)
    first = 1 / (r1 * c1)
    second = (rl + rs) / (rl * rs * cl)

    # |T| = 1 is a quadratic in w^2
    a, b = 1 / first**2, 1 / second**2
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain**2 - 1))) / (2 * a * b)
    omega = math.sqrt(square)
    phase_margin = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
    return phase_margin, omega / (2 * math.pi), 20 * math.log10(gain)


def simulate(folder, values):
    (folder / "values.sp").write_text(".param " + " ".join(f"{name}={value:g}" for name, value in values.items()) + "\n")
    run((CASES / "loop_two_pole.sp").read_text(), folder)
    return loopgain.figures(folder)


# ----------------------------------------------------------------------------
# loops through ngspice
# ----------------------------------------------------------------------------

def test_two_pole_margin_matches_hand_calculation(tmp_path):
    expected, crossover, dc_gain = analytic_margin(**LOOP)
    measured = simulate(tmp_path, LOOP)
    assert measured["pm_deg"] == pytest.approx(expected, abs=2)
    assert measured["crossover_hz"] == pytest.approx(crossover, rel=0.02)
    assert measured["dc_gain_db"] == pytest.approx(dc_gain, abs=0.01)

    # the voltage ratio alone reads a margin far from the true one on this loaded break
    frequency, tv = loopgain.read_response(tmp_path / "tv.txt")
    plain = 180 + math.degrees(np.angle(np.interp(crossover, frequency, tv)))
    assert abs(plain - expected) > 30


def test_margin_just_under_45_degrees_fails_pm_ref(tmp_path):
    expected, _, _ = analytic_margin(**LOOP_NEAR_45)
    assert 43 < expected < 44.5
    measured = simulate(tmp_path, LOOP_NEAR_45)
    assert measured["pm_deg"] == pytest.approx(expected, abs=2)
    assert measured["pm_deg"] < PM_REF_MIN


# ----------------------------------------------------------------------------
# several unity crossings
# ----------------------------------------------------------------------------

def three_crossings(margins):
    """T crossing unity downward at 1 kHz, upward at 100 kHz and downward at 10 MHz with given margins."""
    frequency = np.logspace(0, 9, 9 * 47 + 1)
    decade = np.log10(frequency)
    log_magnitude = np.interp(decade, [0, 2, 4, 6, 8, 9], [2, 1, -1, 1, -1, -2])

    # phase held flat around each crossing, so interpolation there is exact
    low, middle, high = (margin - 180 for margin in margins)
    phase = np.interp(decade, [0, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5, 9],
                      [0, low, low, middle, middle, high, high, -270])
    return frequency, 10**log_magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, worst_hz", [
    ((30, 60, 70), 1e3),
    ((70, 60, 30), 1e7),
    ((60, 25, 70), 1e5),
])
def test_least_margin_over_every_crossing(margins, worst_hz):
    frequency, gain = three_crossings(margins)
    phase_margin, crossover, dc_gain = loopgain.margin(frequency, gain)
    assert phase_margin == pytest.approx(min(margins), abs=1e-6)
    assert crossover == pytest.approx(worst_hz, rel=1e-6)
    assert dc_gain == pytest.approx(40)


# ----------------------------------------------------------------------------
# inputs that cannot be judged
# ----------------------------------------------------------------------------

def model_responses(frequency, values=LOOP):
    """tv and ti of the two-pole loop, computed from its elements."""
    s = 2j * np.pi * frequency
    driver = values["gm"] * values["r1"] / (1 + s * values["r1"] * values["c1"])
    load = values["rl"] / (1 + s * values["rl"] * values["cl"])
    return driver + values["rs"] / load, (driver + 1) * load / values["rs"]


def write_response(path, frequency, response):
    np.savetxt(path, np.column_stack([frequency, response.real, response.imag]))


def write_folder(folder, shift=1.0):
    frequency = np.logspace(0, 10, 501)
    tv, ti = model_responses(frequency)
    write_response(folder / "tv.txt", frequency, tv)
    write_response(folder / "ti.txt", frequency * shift, ti)


def test_command_prints_the_figures(tmp_path, capsys):
    write_folder(tmp_path)
    assert loopgain.main([str(tmp_path)]) == 0
    printed = parse_figures(capsys.readouterr().out)
    expected, crossover, dc_gain = analytic_margin(**LOOP)
    assert printed["pm_deg"] == pytest.approx(expected, abs=0.1)
    assert printed["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert printed["dc_gain_db"] == pytest.approx(dc_gain, abs=0.01)


@pytest.mark.parametrize("broken, message", [
    ("no tv", "no such file"),
    ("garbled ti", "not numeric"),
    ("grids differ", "different frequency grids"),
])
def test_bad_folder_fails(tmp_path, capsys, broken, message):
    write_folder(tmp_path, shift=1.001 if broken == "grids differ" else 1.0)
    if broken == "no tv":
        (tmp_path / "tv.txt").unlink()
    elif broken == "garbled ti":
        lines = (tmp_path / "ti.txt").read_text().splitlines()
        lines[20] = "1.2e+01 2.0e+02 -x"
        (tmp_path / "ti.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=message):
        loopgain.figures(tmp_path)
    assert loopgain.main([str(tmp_path)]) == 2
    assert "pm_deg" not in capsys.readouterr().out


@pytest.mark.parametrize("broken, message", [
    ("below unity", "not above 1"),
    ("positive feedback", "positive feedback"),
    ("no crossing", "never falls through 1"),
    ("above unity at the top", "top of the sweep"),
])
def test_undecided_loop_fails(broken, message):
    frequency = np.logspace(0, 9, 451)
    single = 1 / (1 + 1j * frequency / 1e3)
    gain = {
        "below unity": 0.5 * single,
        "positive feedback": -100 * single,
        "no crossing": 100 + 0 * single,
        "above unity at the top": 100 * single + (frequency / 1e7) ** 2,
    }[broken]
    with pytest.raises(WaveformError, match=message):
        loopgain.margin(frequency, gain)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("1 2 3 4\n" * 12, "columns"),
    ("".join(f"{k + 1} nan 0\n" for k in range(12)), "not finite"),
    ("".join(f"{k} 1 0\n" for k in range(12)), "not positive"),
    ("".join(f"{k % 6 + 1} 1 0\n" for k in range(12)), "does not increase"),
    ("".join(f"{k + 1} 1 0\n" for k in range(9)), "fewer than 10"),
])
def test_bad_response_file_fails(tmp_path, text, message):
    (tmp_path / "tv.txt").write_text(text)
    with pytest.raises(WaveformError, match=message):
        loopgain.read_response(tmp_path / "tv.txt")
