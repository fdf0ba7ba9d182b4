# ----------------------------------------------------------------------------
# test_ripple.py    the ripple bench's check of VDD, and the worst phase
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from coabias.post import ripple
from coabias.post.waveform import WaveformError

SPACING = 5e6
STEP = 30e-12
SETTLE = 10e-9
QUIET = SETTLE + 1 / SPACING
START, STOP = QUIET + 0.75 / SPACING, QUIET + 1.75 / SPACING


def supply(amplitude=0.02, phase_deg=0.0, centre=1.37):
    """VDD as the ripple bench drives it: a cosine whose crest falls on the envelope's peaks at
    phase 0, the first peak at QUIET."""
    time = np.arange(0, STOP + 0.25 / SPACING + STEP / 2, STEP)
    vdd = centre + amplitude * np.cos(2 * np.pi * SPACING * (time - QUIET) + np.radians(phase_deg))
    return time, vdd


def judged(time, vdd, asked_deg, refused, message):
    """check_supply of a 20 mV ripple, which must raise message when refused and pass otherwise."""
    if refused:
        with pytest.raises(WaveformError, match=message):
            ripple.check_supply(time, vdd, START, STOP, SPACING, 0.02, asked_deg, QUIET)
    else:
        ripple.check_supply(time, vdd, START, STOP, SPACING, 0.02, asked_deg, QUIET)


def write(folder, time, vdd, window=(START, STOP, SPACING, 0.02, 0.0, QUIET)):
    out = np.full_like(time, 0.7)
    np.savetxt(folder / "out.txt", np.column_stack([time, out, time, vdd]))
    (folder / "window.txt").write_text(" ".join(f"{number:.9g}" for number in window) + "\n")


# the sine on VDD

@pytest.mark.parametrize("phase", [0, 90, 180, 270])
def test_amplitude_and_phase_of_the_asked_ripple(phase):
    time, vdd = supply(phase_deg=phase)
    found = ripple.check_supply(time, vdd, START, STOP, SPACING, 0.02, phase, QUIET)
    assert found["vdd_ripple_mv"] == pytest.approx(20, rel=1e-3)
    assert ripple.phase_gap(found["vdd_ripple_deg"], phase) < 0.5
    assert found["vdd_low_v"] == pytest.approx(1.35, abs=1e-4)
    assert found["vdd_high_v"] == pytest.approx(1.39, abs=1e-4)


@pytest.mark.parametrize("amplitude, refused", [(0.0178, True), (0.0182, False), (0.0218, False), (0.0222, True)])
def test_amplitude_just_past_its_tolerance_is_refused(amplitude, refused):
    time, vdd = supply(amplitude=amplitude, centre=1.5)
    judged(time, vdd, 0, refused, "not the 20.00 mV asked")


@pytest.mark.parametrize("offset, refused", [(9.5, False), (10.5, True), (-9.5, False), (-10.5, True)])
def test_phase_just_past_its_tolerance_is_refused(offset, refused):
    time, vdd = supply(phase_deg=90 + offset)
    judged(time, vdd, 90, refused, "not at 90 deg")


@pytest.mark.parametrize("offset", [0.5, 0.75, 1.0])
def test_phase_is_read_against_the_envelope_wherever_the_window_starts(offset):
    time, vdd = supply(phase_deg=90)
    start = QUIET + offset / SPACING
    found = ripple.check_supply(time, vdd, start, start + 1 / SPACING, SPACING, 0.02, 90, QUIET)
    assert ripple.phase_gap(found["vdd_ripple_deg"], 90) < 0.5


def test_window_before_the_tones_is_refused():
    time, vdd = supply()
    with pytest.raises(WaveformError, match="not after the tones start"):
        ripple.check_supply(time, vdd, START, STOP, SPACING, 0.02, 0, START + 1e-9)


def test_phases_either_side_of_zero_are_close():
    assert ripple.phase_gap(355, 5) == pytest.approx(10)
    assert ripple.phase_gap(5, 355) == pytest.approx(10)
    assert ripple.phase_gap(-179, 179) == pytest.approx(2)


@pytest.mark.parametrize("centre, refused", [(1.3698, True), (1.3700, False), (1.9300, False), (1.9302, True)])
def test_supply_just_outside_its_range_is_refused(centre, refused):
    time, vdd = supply(centre=centre)
    judged(time, vdd, 0, refused, "outside 1.35 V to 1.95 V")


def test_a_supply_without_ripple_is_refused():
    time, _ = supply()
    with pytest.raises(WaveformError, match="not the 20.00 mV asked"):
        ripple.check_supply(time, np.full_like(time, 1.5), START, STOP, SPACING, 0.02, 0, QUIET)


def test_no_ripple_asked_is_refused():
    time, vdd = supply()
    with pytest.raises(WaveformError, match="not a ripple"):
        ripple.check_supply(time, vdd, START, STOP, SPACING, 0.0, 0, QUIET)


# the command

def test_command_prints_the_supply_figures(tmp_path, capsys):
    time, vdd = supply(phase_deg=180)
    write(tmp_path, time, vdd, window=(START, STOP, SPACING, 0.02, 180, QUIET))
    assert ripple.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vdd_ripple_mv"]) == pytest.approx(20, rel=1e-3)
    assert ripple.phase_gap(float(printed["vdd_ripple_deg"]), 180) < 0.5


@pytest.mark.parametrize("broken", ["no window", "short window", "garbled window", "no waveform",
                                    "garbled waveform", "one trace", "window off whole periods"])
def test_command_fails_on_bad_inputs(tmp_path, capsys, broken):
    time, vdd = supply()
    write(tmp_path, time, vdd)
    if broken == "no window":
        (tmp_path / "window.txt").unlink()
    elif broken == "short window":
        (tmp_path / "window.txt").write_text(f"{START} {STOP} {SPACING} 0.02 0\n")
    elif broken == "garbled window":
        (tmp_path / "window.txt").write_text(f"{START} {STOP} five 0.02 0 {QUIET}\n")
    elif broken == "no waveform":
        (tmp_path / "out.txt").unlink()
    elif broken == "garbled waveform":
        (tmp_path / "out.txt").write_text("0 0.7 0 1.5\nhalf a line\n")
    elif broken == "one trace":
        np.savetxt(tmp_path / "out.txt", np.column_stack([time, vdd]))
    elif broken == "window off whole periods":
        write(tmp_path, time, vdd, window=(START, START + 0.7 / SPACING, SPACING, 0.02, 0, QUIET))
    assert ripple.main([str(tmp_path)]) == 2
    assert capsys.readouterr().err.startswith("ripple:")


# the worst phase

@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_worst_phase_is_the_largest_move_in_either_order(order):
    moves = {0: 0.2040, 180: 0.1950} if order == "rise first" else {0: 0.1950, 180: 0.2040}
    phase, move, per_v = ripple.worst_phase(moves, 0.2000, 0.02)
    assert moves[phase] == 0.1950
    assert move == pytest.approx(-0.0050)
    assert per_v == pytest.approx(0.25)


@pytest.mark.parametrize("order", [(0.2010, 0.2030), (0.2030, 0.2010)])
def test_worst_phase_of_two_rises(order):
    phase, move, _ = ripple.worst_phase({90: order[0], 270: order[1]}, 0.2000, 0.02)
    assert move == pytest.approx(0.0030)
    assert phase == (270 if order[1] > order[0] else 90)


@pytest.mark.parametrize("rippled, clean, ripple_v, message", [
    ({}, 0.2, 0.02, "no rippled runs"),
    ({0: 0.2}, 0.2, 0.0, "not a ripple"),
    ({0: float("nan")}, 0.2, 0.02, "not a number"),
    ({0: 0.2}, float("inf"), 0.02, "not a number"),
])
def test_worst_phase_refuses_what_it_cannot_judge(rippled, clean, ripple_v, message):
    with pytest.raises(WaveformError, match=message):
        ripple.worst_phase(rippled, clean, ripple_v)
