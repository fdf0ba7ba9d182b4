# ----------------------------------------------------------------------------
# test_supply.py    supply-step reading against written waveforms
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

import numpy as np
import pytest

from coabias.post import supply
from coabias.post.waveform import WaveformError

ROWS = {row["name"]: row for row in
        tomllib.loads((Path(__file__).parents[1] / "signoff" / "classd_bias.toml").read_text())["spec"]}

UP, EDGE, HOLD, STEP = 2e-6, 1e-6, 20e-6, 5e-9
DOWN = UP + EDGE + HOLD
END = DOWN + EDGE + HOLD


def waveform(out=0.70, bumps=(), low=1.35, high=1.95, rail=0.70):
    """OUT at a level with rectangular bumps (start, stop, level), VDD stepping up and down, and
    the rail flat."""
    time = np.arange(0, END + STEP / 2, STEP)
    vdd = np.interp(time, [0, UP, UP + EDGE, DOWN, DOWN + EDGE, END], [low, low, high, high, low, low])
    value = np.full_like(time, out)
    for start, stop, level in bumps:
        value[(time >= start) & (time < stop)] = level
    return time, value, vdd, np.full_like(time, rail)


def write(folder, time, value, vdd, rail, held=0, window=None):
    np.savetxt(folder / "out.txt", np.column_stack([time, value, time, vdd, time, rail]))
    window = window or (UP, DOWN, END, EDGE, held)
    (folder / "window.txt").write_text(" ".join(f"{number:.9g}" for number in window) + "\n")


def holds(row, values):
    limits = ROWS[row]
    values = values if isinstance(values, list) else [values]
    return all(limits.get("min", value) <= value <= limits.get("max", value) for value in values)


# levels just inside and just outside each limit, anywhere after the first edge

@pytest.mark.parametrize("start", [UP + 0.2e-6, UP + EDGE + 3e-6, DOWN + 0.5e-6, END - 2e-6])
@pytest.mark.parametrize("level, inside", [(0.6205, True), (0.6195, False), (0.7795, True), (0.7805, False)])
def test_rest_level_near_each_limit(tmp_path, start, level, inside):
    write(tmp_path, *waveform(bumps=[(start, start + 0.1e-6, level)]))
    figures = supply.figures(tmp_path)
    assert holds("supply_step", figures["vq_v"]) is inside


@pytest.mark.parametrize("row, held", [("supply_peak", 0), ("supply_peak_inject", 1)])
@pytest.mark.parametrize("level, inside", [(0.9995, True), (1.0005, False)])
def test_peak_near_its_limit(tmp_path, row, held, level, inside):
    write(tmp_path, *waveform(out=0.93 if held else 0.70, bumps=[(UP + EDGE, UP + EDGE + 0.2e-6, level)]),
          held=held)
    figures = supply.figures(tmp_path)
    assert figures["peak_v"] == pytest.approx(level)
    assert holds(row, figures["peak_v"]) is inside


# the peak is read over the whole run, the rest level from the first edge on

def test_peak_before_the_step_counts(tmp_path):
    write(tmp_path, *waveform(bumps=[(0.5e-6, 0.6e-6, 1.02)]))
    assert supply.figures(tmp_path)["peak_v"] == pytest.approx(1.02)


@pytest.mark.parametrize("start, counted", [(UP - 0.3e-6, False), (UP + 0.02e-6, True)])
def test_rest_level_counts_from_the_first_edge(tmp_path, start, counted):
    write(tmp_path, *waveform(bumps=[(start, start + 0.2e-6, 0.55)]))
    figures = supply.figures(tmp_path)
    assert (min(figures["vq_v"]) == pytest.approx(0.55)) is counted


def test_a_single_sample_peak_is_kept(tmp_path):
    time, value, vdd, rail = waveform()
    value[np.searchsorted(time, UP + EDGE + 1e-6)] = 0.99
    write(tmp_path, time, value, vdd, rail)
    assert supply.figures(tmp_path)["peak_v"] == pytest.approx(0.99)


# lowest and highest in both orders

@pytest.mark.parametrize("first, second", [(0.66, 0.74), (0.74, 0.66)])
def test_rest_level_reports_least_and_greatest(tmp_path, first, second):
    start = UP + 3e-6
    write(tmp_path, *waveform(bumps=[(start, start + 1e-6, first), (start + 3e-6, start + 4e-6, second)]))
    assert supply.figures(tmp_path)["vq_v"] == [pytest.approx(0.66), pytest.approx(0.74)]


@pytest.mark.parametrize("first, second", [(0.97, 0.99), (0.99, 0.97)])
def test_peak_is_the_greatest(tmp_path, first, second):
    write(tmp_path, *waveform(out=0.93, bumps=[(UP + 1e-6, UP + 2e-6, first), (DOWN + 1e-6, DOWN + 2e-6, second)]),
          held=1)
    assert supply.figures(tmp_path)["peak_v"] == pytest.approx(0.99)


def test_rail_reports_least_and_greatest(tmp_path):
    time, value, vdd, rail = waveform()
    rail[(time > UP + 2e-6) & (time < UP + 3e-6)] = 0.77
    rail[(time > DOWN + 2e-6) & (time < DOWN + 3e-6)] = 0.68
    write(tmp_path, time, value, vdd, rail)
    assert supply.figures(tmp_path)["rail_v"] == [pytest.approx(0.68), pytest.approx(0.77)]


# with the injection held on OUT is no quiescent level

def test_held_run_gives_no_rest_level(tmp_path):
    write(tmp_path, *waveform(out=0.93), held=1)
    figures = supply.figures(tmp_path)
    assert "vq_v" not in figures and figures["peak_v"] == pytest.approx(0.93)


# a run whose state before the step is not the one its bench names

@pytest.mark.parametrize("held, lift, judged", [(1, 0.105, True), (1, 0.095, False), (0, 0.095, True),
                                                (0, 0.105, False)])
def test_injection_state_before_the_step(tmp_path, held, lift, judged):
    write(tmp_path, *waveform(out=0.70 + lift), held=held)
    if judged:
        assert supply.figures(tmp_path)["peak_v"] == pytest.approx(0.70 + lift)
    else:
        with pytest.raises(WaveformError, match="above VQ before the step"):
            supply.figures(tmp_path)


# inputs that cannot be judged

def test_missing_waveform_fails(tmp_path):
    write(tmp_path, *waveform())
    (tmp_path / "out.txt").unlink()
    with pytest.raises(WaveformError, match="no such file"):
        supply.figures(tmp_path)
    assert supply.main([str(tmp_path)]) == 2


def test_garbled_waveform_fails(tmp_path):
    write(tmp_path, *waveform())
    lines = (tmp_path / "out.txt").read_text().splitlines()
    lines[100] = "5.0e-7 0.70 garbled 1.35 5.0e-7 0.70"
    (tmp_path / "out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        supply.figures(tmp_path)


def test_waveform_without_the_rail_fails(tmp_path):
    time, value, vdd, _ = waveform()
    np.savetxt(tmp_path / "out.txt", np.column_stack([time, value, time, vdd]))
    (tmp_path / "window.txt").write_text(f"{UP} {DOWN} {END} {EDGE} 0\n")
    with pytest.raises(WaveformError, match="holds no waveform of 3"):
        supply.figures(tmp_path)


def test_garbled_window_fails(tmp_path):
    write(tmp_path, *waveform())
    (tmp_path / "window.txt").write_text("2e-6 23e-6 44e-6 1e-6\n")
    with pytest.raises(WaveformError, match="expected 5 numbers"):
        supply.figures(tmp_path)


def test_held_flag_other_than_zero_or_one_fails(tmp_path):
    write(tmp_path, *waveform(), window=(UP, DOWN, END, EDGE, 0.5))
    with pytest.raises(WaveformError, match="held flag"):
        supply.figures(tmp_path)


def test_a_run_without_a_step_fails(tmp_path):
    write(tmp_path, *waveform(high=1.35))
    with pytest.raises(WaveformError, match="no step"):
        supply.figures(tmp_path)


def test_a_run_that_stops_early_fails(tmp_path):
    time, value, vdd, rail = waveform()
    keep = time < DOWN + 5e-6
    write(tmp_path, time[keep], value[keep], vdd[keep], rail[keep])
    with pytest.raises(WaveformError, match="covers"):
        supply.figures(tmp_path)


def test_a_run_that_starts_late_fails(tmp_path):
    time, value, vdd, rail = waveform()
    keep = time > 1e-6
    write(tmp_path, time[keep], value[keep], vdd[keep], rail[keep])
    with pytest.raises(WaveformError, match="covers"):
        supply.figures(tmp_path)
