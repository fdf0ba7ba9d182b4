# ----------------------------------------------------------------------------
# test_post.py    r_ratio, IMD3 and edge count from written waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from coabias.post import imd3, ramp, twotone
from coabias.post.waveform import WaveformError
from coabias.sim.ngspice import parse_figures

SPACING = 5e6
STEP = 30e-12


def cosines(first, second, periods=1.0, start=100e-9, phase=0.0):
    time = np.arange(0, start + periods / SPACING + 20e-9, STEP)
    value = 0.7 + first * np.cos(2 * np.pi * SPACING * time + phase) + second * np.cos(4 * np.pi * SPACING * time)
    return time, value, start, start + periods / SPACING


def write(folder, time, value, window=None, quiet=None):
    np.savetxt(folder / "out.txt", np.column_stack([time, value]))
    # gates that never switch: no injection ends in the window
    np.savetxt(folder / "gates.txt", np.column_stack([time, np.zeros_like(time), time, np.zeros_like(time)]))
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


# IMD3 against a memoryless cubic

CARRIER = 1.85e9
CUBIC_STEP = 25e-12


def two_tones(amplitude, periods=2, extra_low=0.0, extra_high=0.0, a1=1.0, a3=-0.5):
    """y = a1 x + a3 x^3 of two tones, with optional lines added at 2 f1 - f2 and 2 f2 - f1."""
    time = np.arange(0, 30e-9 + periods / SPACING + 10e-9, CUBIC_STEP)
    low, high = CARRIER - SPACING / 2, CARRIER + SPACING / 2
    x = amplitude * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    y = a1 * x + a3 * x ** 3
    y += extra_low * np.sin(2 * np.pi * (2 * low - high) * time)
    y += extra_high * np.sin(2 * np.pi * (2 * high - low) * time)
    return time, y, 30e-9, 30e-9 + periods / SPACING


def cubic_dbc(amplitude, a1=1.0, a3=-0.5):
    tone = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * a3 * amplitude ** 3
    return 20 * np.log10(abs(product / tone))


def cubic_sidebands(time, value, start, stop):
    return imd3.trace_sidebands(time, value, start, stop, SPACING, CARRIER)


def test_tone_bins_of_the_nominal_window():
    assert imd3.tone_bins(230e-9, 630e-9, SPACING, CARRIER) == (739, 741, 737, 743)


@pytest.mark.parametrize("amplitude", [0.1, 0.3])
def test_cubic_products_match_the_hand_values(amplitude):
    time, value, start, stop = two_tones(amplitude)
    lower, upper = cubic_sidebands(time, value, start, stop)
    assert lower == pytest.approx(cubic_dbc(amplitude), abs=0.5)
    assert upper == pytest.approx(cubic_dbc(amplitude), abs=0.5)


@pytest.mark.parametrize("side", ["low", "high"])
def test_worse_sideband_is_picked_in_both_orders(side):
    # a line added on one side raises that product alone; the cubic's own
    # product is -0.010 in the same phase, so the sum is 0.040
    time, plain, start, stop = two_tones(0.3)
    lift = {"extra_low": 0.05} if side == "low" else {"extra_high": 0.05}
    _, lifted, _, _ = two_tones(0.3, **lift)
    fixed = cubic_sidebands(time, plain, start, stop)
    biased = cubic_sidebands(time, lifted, start, stop)
    raised, other = (biased[0], biased[1]) if side == "low" else (biased[1], biased[0])
    assert raised > other + 3
    assert imd3.improvement(fixed, biased) == pytest.approx(max(fixed) - raised)
    # and in the other order the lifted copy is the fixed one
    assert imd3.improvement(biased, fixed) == pytest.approx(raised - max(fixed))


@pytest.mark.parametrize("periods, message", [(1, "lower tone periods, not a whole number"),
                                              (1.5, "envelope periods, not a whole number"),
                                              (0.5, "less than one")])
def test_window_off_whole_periods_is_refused(periods, message):
    with pytest.raises(WaveformError, match=message):
        imd3.tone_bins(230e-9, 230e-9 + periods / SPACING, SPACING, CARRIER)


@pytest.mark.parametrize("extra, refused", [(0.4e-12, False), (0.7e-12, True)])
def test_window_just_past_a_whole_carrier_count_is_refused(extra, refused):
    # the tolerance is 1e-3 periods, 0.54 ps of the 1.85 GHz carrier
    if refused:
        with pytest.raises(WaveformError, match="carrier periods, not a whole number"):
            imd3.tone_bins(230e-9, 630e-9 + extra, SPACING, CARRIER)
    else:
        assert imd3.tone_bins(230e-9, 630e-9 + extra, SPACING, CARRIER) == (739, 741, 737, 743)


@pytest.mark.parametrize("count, refused", [(1487, False), (1486, True)])
def test_sample_count_just_under_the_upper_product_is_refused(count, refused):
    bins = imd3.tone_bins(230e-9, 630e-9, SPACING, CARRIER)
    samples = np.cos(2 * np.pi * np.arange(count) * bins[0] / count)
    if refused:
        with pytest.raises(WaveformError, match="alias"):
            imd3.sidebands(samples, bins)
    else:
        assert len(imd3.sidebands(samples + 1e-3 * np.cos(2 * np.pi * np.arange(count) * bins[1] / count), bins)) == 2


def test_too_few_samples_are_refused():
    time, value, start, stop = two_tones(0.3)
    bins = imd3.tone_bins(start, stop, SPACING, CARRIER)
    with pytest.raises(WaveformError, match="alias"):
        imd3.sidebands(value[:1000], bins)


def write_drivers(folder, time, biased, fixed, window):
    np.savetxt(folder / "drivers.txt", np.column_stack([time, biased, time, fixed]))
    (folder / "window.txt").write_text(" ".join(f"{number:.9g}" for number in window) + "\n")


def test_imd3_command_prints_both_copies(tmp_path, capsys):
    time, fixed, start, stop = two_tones(0.3)
    _, biased, _, _ = two_tones(0.3, a3=-0.25)
    write_drivers(tmp_path, time, biased, fixed, (start, stop, SPACING, CARRIER))
    assert imd3.main([str(tmp_path)]) == 0
    figures = parse_figures(capsys.readouterr().out)
    assert figures["im3_low_fixed_dbc"] == pytest.approx(cubic_dbc(0.3), abs=0.5)
    assert figures["im3_high_biased_dbc"] == pytest.approx(cubic_dbc(0.3, a3=-0.25), abs=0.5)
    assert figures["improve_db"] == pytest.approx(cubic_dbc(0.3) - cubic_dbc(0.3, a3=-0.25), abs=0.5)
    assert figures["improve_db"] > 5


@pytest.mark.parametrize("broken", ["no spectrum", "one copy", "garbled spectrum", "no window",
                                    "three numbers", "one period"])
def test_imd3_command_fails_on_bad_inputs(tmp_path, capsys, broken):
    time, value, start, stop = two_tones(0.3)
    write_drivers(tmp_path, time, value, value, (start, stop, SPACING, CARRIER))
    if broken == "no spectrum":
        (tmp_path / "drivers.txt").unlink()
    elif broken == "one copy":
        np.savetxt(tmp_path / "drivers.txt", np.column_stack([time, value]))
    elif broken == "garbled spectrum":
        (tmp_path / "drivers.txt").write_text("0 0 0 0\n1e-9 x 1e-9 0\n")
    elif broken == "no window":
        (tmp_path / "window.txt").unlink()
    elif broken == "three numbers":
        (tmp_path / "window.txt").write_text(f"{start} {stop} {SPACING}\n")
    else:
        (tmp_path / "window.txt").write_text(f"{start} {start + 1 / SPACING} {SPACING} {CARRIER}\n")
    assert imd3.main([str(tmp_path)]) == 2
    assert "improve_db" not in capsys.readouterr().out
