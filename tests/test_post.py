# ----------------------------------------------------------------------------
# test_post.py    r_ratio and edge count from written waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from coabias.post import ramp, twotone
from coabias.post.waveform import WaveformError

SPACING = 5e6
STEP = 30e-12


def cosines(first, second, periods=1.0, start=100e-9, phase=0.0):
    time = np.arange(0, start + periods / SPACING + 20e-9, STEP)
    value = 0.7 + first * np.cos(2 * np.pi * SPACING * time + phase) + second * np.cos(4 * np.pi * SPACING * time)
    return time, value, start, start + periods / SPACING


def write(folder, time, value, window=None, quiet=None):
    np.savetxt(folder / "out.txt", np.column_stack([time, value]))
    if window is not None:
        (folder / "window.txt").write_text(" ".join(f"{number:.9g}" for number in window) + "\n")
    if quiet is not None:
        (folder / "quiet.txt").write_text(f"{quiet:.9g}\n")


# r_ratio against cosines of known amplitude

@pytest.mark.parametrize("first, second", [(0.09, 0.03), (0.05, 0.04)])
def test_ratio_of_known_cosines(first, second):
    time, value, start, stop = cosines(first, second)
    amplitude, other, ratio = twotone.spectrum_ratio(time, value, start, stop, SPACING)
    assert amplitude == pytest.approx(first, rel=0.01)
    assert other == pytest.approx(second, rel=0.01)
    assert ratio == pytest.approx(second / first, rel=0.01)


def test_ratio_over_two_periods():
    time, value, start, stop = cosines(0.09, 0.03, periods=2)
    assert twotone.spectrum_ratio(time, value, start, stop, SPACING)[2] == pytest.approx(1 / 3, rel=0.01)


def test_ratio_is_not_fooled_by_a_swapped_order():
    # the larger component at twice the spacing gives a ratio above one
    time, value, start, stop = cosines(0.03, 0.09)
    assert twotone.spectrum_ratio(time, value, start, stop, SPACING)[2] == pytest.approx(3, rel=0.01)


@pytest.mark.parametrize("periods, message", [(0.9, "less than one"), (1.5, "not a whole number")])
def test_window_off_whole_periods_fails(periods, message):
    time, value, start, _ = cosines(0.09, 0.03, periods=2)
    with pytest.raises(WaveformError, match=message):
        twotone.spectrum_ratio(time, value, start, start + periods / SPACING, SPACING)


def test_uneven_samples_fail():
    time, value, start, stop = cosines(0.09, 0.03)
    time = time * (1 + 1e-3 * np.sin(time * 1e8))
    with pytest.raises(WaveformError, match="not sampled evenly"):
        twotone.spectrum_ratio(time, value, start, stop, SPACING)


def test_command_prints_the_figures(tmp_path, capsys):
    time, value, start, stop = cosines(0.09, 0.03)
    write(tmp_path, time, value, window=(start, stop, SPACING))
    assert twotone.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "r_ratio = 0.333" in printed
    assert "amp_df_v = 0.09" in printed


@pytest.mark.parametrize("broken", ["no window", "garbled window", "no waveform", "garbled waveform", "short window"])
def test_command_fails_on_bad_inputs(tmp_path, capsys, broken):
    time, value, start, stop = cosines(0.09, 0.03)
    write(tmp_path, time, value, window=(start, stop, SPACING))
    if broken == "no window":
        (tmp_path / "window.txt").unlink()
    elif broken == "garbled window":
        (tmp_path / "window.txt").write_text("1e-7 abc 5e6\n")
    elif broken == "no waveform":
        (tmp_path / "out.txt").unlink()
    elif broken == "garbled waveform":
        (tmp_path / "out.txt").write_text("0 0.7\n1e-9 x\n")
    else:
        (tmp_path / "window.txt").write_text(f"{start} {start + 0.5 / SPACING} {SPACING}\n")
    assert twotone.main([str(tmp_path)]) == 2
    assert "r_ratio" not in capsys.readouterr().out


# edge count against shaped waveforms

def steps(levels, width=100e-9):
    time = np.arange(0, width * len(levels), 0.1e-9)
    value = np.repeat(levels, len(time) // len(levels) + 1)[:len(time)].astype(float)
    return time, value


def test_one_pulse_gives_two_edges():
    _, value = steps([0.7, 0.9, 0.7])
    assert ramp.crossings(value, 0.7) == (2, pytest.approx(0.2))


def test_chatter_is_counted():
    _, value = steps([0.7, 0.9, 0.7, 0.9, 0.7, 0.9, 0.7])
    assert ramp.crossings(value, 0.7)[0] == 6


@pytest.mark.parametrize("late", [False, True])
def test_lift_is_the_highest_value_wherever_it_falls(late):
    levels = [0.7, 0.85, 0.7, 0.9, 0.7] if late else [0.7, 0.9, 0.7, 0.85, 0.7]
    _, value = steps(levels)
    count, lift = ramp.crossings(value, 0.7)
    assert lift == pytest.approx(0.2)
    assert count == 4


def test_ripple_inside_the_deadband_is_one_crossing():
    time, value = steps([0.7, 0.9, 0.7])
    # 2 mV of carrier ripple riding on a slow ramp through the level
    slow = np.clip((time - 50e-9) / 200e-9, 0, 1) * 0.2 + 0.7 + 0.002 * np.sin(2 * np.pi * 1.85e9 * time)
    assert ramp.crossings(slow, 0.7)[0] == 1


def test_no_lift_gives_no_edges():
    _, value = steps([0.7, 0.701, 0.7])
    assert ramp.crossings(value, 0.7)[0] == 0


@pytest.mark.parametrize("broken", ["no quiet", "garbled quiet", "no waveform"])
def test_edge_command_fails_on_bad_inputs(tmp_path, capsys, broken):
    time, value = steps([0.7, 0.9, 0.7])
    write(tmp_path, time, value, quiet=0.7)
    if broken == "no quiet":
        (tmp_path / "quiet.txt").unlink()
    elif broken == "garbled quiet":
        (tmp_path / "quiet.txt").write_text("seven\n")
    else:
        (tmp_path / "out.txt").unlink()
    assert ramp.main([str(tmp_path)]) == 2
    assert "edges" not in capsys.readouterr().out


def test_edge_command_prints_the_count(tmp_path, capsys):
    time, value = steps([0.7, 0.9, 0.7])
    write(tmp_path, time, value, quiet=0.7)
    assert ramp.main([str(tmp_path)]) == 0
    assert "edges = 2" in capsys.readouterr().out
