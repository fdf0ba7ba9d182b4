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

UP, EDGE, HOLD, SETTLE, STEP = 2e-6, 1e-6, 20e-6, 10e-6, 5e-9
DOWN = UP + EDGE + HOLD
END = DOWN + EDGE + HOLD


def waveform(out=0.70, bumps=(), low=1.35, high=1.95):
    """OUT at a level with rectangular bumps (start, stop, level), and VDD stepping up and down."""
    time = np.arange(0, END + STEP / 2, STEP)
    vdd = np.interp(time, [0, UP, UP + EDGE, DOWN, DOWN + EDGE, END], [low, low, high, high, low, low])
    value = np.full_like(time, out)
    for start, stop, level in bumps:
        value[(time >= start) & (time < stop)] = level
    return time, value, vdd


def write(folder, time, value, vdd, window=(UP, DOWN, END, EDGE, SETTLE)):
    np.savetxt(folder / "out.txt", np.column_stack([time, value, time, vdd]))
    (folder / "window.txt").write_text(" ".join(f"{number:.9g}" for number in window) + "\n")


def holds(row, values):
    limits = ROWS[row]
    values = values if isinstance(values, list) else [values]
    return all(limits.get("min", value) <= value <= limits.get("max", value) for value in values)


# levels just inside and just outside each limit

@pytest.mark.parametrize("level, inside", [(0.6205, True), (0.6195, False), (0.7795, True), (0.7805, False)])
def test_settled_level_near_each_limit(tmp_path, level, inside):
    write(tmp_path, *waveform(bumps=[(DOWN + SETTLE + 1e-6, DOWN + SETTLE + 2e-6, level)]))
    figures = supply.figures(tmp_path)
    assert holds("supply_step", figures["settled_v"]) is inside


@pytest.mark.parametrize("level, inside", [(0.9995, True), (1.0005, False)])
def test_peak_near_its_limit(tmp_path, level, inside):
    write(tmp_path, *waveform(bumps=[(UP + EDGE, UP + EDGE + 0.2e-6, level)]))
    figures = supply.figures(tmp_path)
    assert figures["peak_v"] == pytest.approx(level)
    assert holds("supply_peak", figures["peak_v"]) is inside


# the settling time is counted from the start of each edge

@pytest.mark.parametrize("edge_start, after, counted", [(UP, 9.9e-6, False), (UP, 10.1e-6, True),
                                                         (DOWN, 9.9e-6, False), (DOWN, 10.1e-6, True)])
def test_excursion_counts_only_after_settling(tmp_path, edge_start, after, counted):
    start = edge_start + after
    write(tmp_path, *waveform(bumps=[(start - 0.05e-6, start + 0.05e-6, 0.55)]))
    figures = supply.figures(tmp_path)
    assert (min(figures["settled_v"]) == pytest.approx(0.55)) is counted
    assert holds("supply_step", figures["settled_v"]) is not counted


# lowest and highest in both orders

@pytest.mark.parametrize("first, second", [(0.66, 0.74), (0.74, 0.66)])
def test_window_reports_least_and_greatest(tmp_path, first, second):
    start = UP + SETTLE + 1e-6
    bumps = [(start, start + 1e-6, first), (start + 3e-6, start + 4e-6, second)]
    write(tmp_path, *waveform(bumps=bumps))
    low, high, *_ = supply.figures(tmp_path)["settled_v"]
    assert (low, high) == (pytest.approx(0.66), pytest.approx(0.74))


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
    lines[100] = "1.0e-7 0.70 garbled 1.35"
    (tmp_path / "out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        supply.figures(tmp_path)


def test_garbled_window_fails(tmp_path):
    write(tmp_path, *waveform())
    (tmp_path / "window.txt").write_text("2e-6 23e-6 44e-6 1e-6\n")
    with pytest.raises(WaveformError, match="expected 5 numbers"):
        supply.figures(tmp_path)


def test_a_run_without_a_step_fails(tmp_path):
    write(tmp_path, *waveform(high=1.35))
    with pytest.raises(WaveformError, match="no step"):
        supply.figures(tmp_path)


def test_a_run_that_stops_early_fails(tmp_path):
    time, value, vdd = waveform()
    keep = time < DOWN + 5e-6
    write(tmp_path, time[keep], value[keep], vdd[keep])
    with pytest.raises(WaveformError, match="covers"):
        supply.figures(tmp_path)
