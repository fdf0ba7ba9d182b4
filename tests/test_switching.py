# ----------------------------------------------------------------------------
# test_switching.py    kick of the switch and edge gap at the end of an injection
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from coabias.post import switching, twotone
from coabias.post.waveform import WaveformError
from coabias.sim.ngspice import Corner, model_header, run

STEP = 10e-12
VDD = 1.35


def ramp(time, at, low=0.0, high=VDD, rise=100e-12):
    """A gate edge from low to high, half-way at at."""
    return low + (high - low) * np.clip((time - at) / rise + 0.5, 0, 1)


def bump(time, at, height, width=0.5e-9):
    return height * np.exp(-(((time - at) / width) ** 2))


def injection(ends, kicks, gaps, length=200e-9, flat=0.9, on_gaps=None):
    """OUT flat at flat with a kick after each end, GS rising at each end and falling 50 ns
    before it, G3 rising gap after GS and falling on_gap before it."""
    time = np.arange(0, length, STEP)
    out = np.full_like(time, flat)
    gs = np.full_like(time, VDD)
    g3 = np.full_like(time, VDD)
    for end, height, gap, on_gap in zip(ends, kicks, gaps, on_gaps or [200e-12] * len(ends)):
        out += bump(time, end + 0.4e-9, height)
        on = (time > end - 50e-9) & (time < end)
        gs[on] = 0.0
        g3[(time > end - 50e-9 - on_gap) & (time < end + gap)] = 0.0
    return time, out, gs, g3


# kick and gap of known waveforms

def test_kick_and_gap_of_one_end():
    time, out, gs, g3 = injection([100e-9], [0.006], [300e-12])
    ends = switching.injection_ends(time, gs, 0, 200e-9)
    assert ends == [pytest.approx(100e-9, abs=STEP)]
    assert switching.kick(time, out, ends) == pytest.approx(0.006, rel=0.02)
    assert switching.edge_gap(time, gs, g3, ends) == pytest.approx(300e-12, abs=STEP)


@pytest.mark.parametrize("kicks", [(0.003, 0.007), (0.007, 0.003)])
def test_greatest_kick_in_both_orders(kicks):
    time, out, gs, g3 = injection([70e-9, 150e-9], kicks, [300e-12, 300e-12])
    ends = switching.injection_ends(time, gs, 0, 200e-9)
    assert len(ends) == 2
    assert switching.kick(time, out, ends) == pytest.approx(0.007, rel=0.02)


@pytest.mark.parametrize("gaps", [(200e-12, 450e-12), (450e-12, 200e-12)])
def test_least_gap_in_both_orders(gaps):
    time, out, gs, g3 = injection([70e-9, 150e-9], [0.003, 0.003], gaps)
    ends = switching.injection_ends(time, gs, 0, 200e-9)
    assert switching.edge_gap(time, gs, g3, ends) == pytest.approx(200e-12, abs=STEP)


@pytest.mark.parametrize("on_gaps", [(150e-12, 400e-12), (400e-12, 150e-12)])
def test_least_start_gap_in_both_orders(on_gaps):
    time, out, gs, g3 = injection([70e-9, 150e-9], [0.003, 0.003], [300e-12, 300e-12], on_gaps=on_gaps)
    starts = switching.injection_ends(time, gs, 0, 200e-9, rising=False)
    assert len(starts) == 2
    assert switching.edge_gap(time, gs, g3, starts, rising=False) == pytest.approx(150e-12, abs=STEP)


def test_start_gap_is_negative_when_gs_falls_first():
    time, out, gs, g3 = injection([100e-9], [0.003], [300e-12], on_gaps=[-120e-12])
    starts = switching.injection_ends(time, gs, 0, 200e-9, rising=False)
    assert switching.edge_gap(time, gs, g3, starts, rising=False) == pytest.approx(-120e-12, abs=STEP)


def test_gap_is_negative_when_g3_rises_first():
    time, out, gs, g3 = injection([100e-9], [0.003], [0.0])
    g3 = ramp(time, 100e-9 - 150e-12) * (time > 60e-9)
    ends = switching.injection_ends(time, gs, 0, 200e-9)
    assert switching.edge_gap(time, gs, g3, ends) == pytest.approx(-150e-12, abs=STEP)


@pytest.mark.parametrize("swing, edges", [(0.49, 0), (0.51, 1)])
def test_gate_just_under_the_least_swing_never_switched(swing, edges):
    time, out, gs, g3 = injection([100e-9], [0.003], [300e-12])
    gs = gs * swing / VDD
    assert len(switching.injection_ends(time, gs, 0, 200e-9)) == edges


@pytest.mark.parametrize("gap, refused", [(4.9e-9, False), (5.1e-9, True)])
def test_g3_just_past_the_pairing_span_is_refused(gap, refused):
    time, out, gs, g3 = injection([100e-9], [0.003], [gap])
    ends = switching.injection_ends(time, gs, 0, 200e-9)
    if refused:
        with pytest.raises(WaveformError, match="does not rise within"):
            switching.edge_gap(time, gs, g3, ends)
    else:
        assert switching.edge_gap(time, gs, g3, ends) == pytest.approx(gap, abs=STEP)


@pytest.mark.parametrize("after, refused", [(5.05e-9, False), (4.95e-9, True)])
def test_end_too_near_the_waveform_end_is_refused(after, refused):
    time, out, gs, g3 = injection([100e-9], [0.003], [300e-12])
    keep = time <= 100e-9 + after
    ends = switching.injection_ends(time[keep], gs[keep], 0, 200e-9)
    if refused:
        with pytest.raises(WaveformError, match="outside the waveform"):
            switching.kick(time[keep], out[keep], ends)
    else:
        assert switching.kick(time[keep], out[keep], ends) == pytest.approx(0.003, rel=0.02)


def test_ends_outside_the_window_are_left_out():
    time, out, gs, g3 = injection([70e-9, 150e-9], [0.009, 0.002], [300e-12, 300e-12])
    ends = switching.injection_ends(time, gs, 100e-9, 200e-9)
    assert switching.kick(time, out, ends) == pytest.approx(0.002, rel=0.05)


def test_no_end_is_refused():
    time, out, gs, g3 = injection([], [], [])
    with pytest.raises(WaveformError, match="no end"):
        switching.kick(time, out, [])
    with pytest.raises(WaveformError, match="no end"):
        switching.edge_gap(time, gs, g3, [])
    with pytest.raises(WaveformError, match="no start"):
        switching.edge_gap(time, gs, g3, [], rising=False)


def test_g3_that_never_switches_is_refused():
    time, out, gs, g3 = injection([100e-9], [0.003], [300e-12])
    ends = switching.injection_ends(time, gs, 0, 200e-9)
    with pytest.raises(WaveformError, match="G3 never switches"):
        switching.edge_gap(time, gs, np.zeros_like(g3), ends)


# the twotone command with the gate file

def write(folder, time, out, gs, g3, start, stop, spacing=5e6):
    np.savetxt(folder / "out.txt", np.column_stack([time, out]))
    np.savetxt(folder / "gates.txt", np.column_stack([time, gs, time, g3]))
    (folder / "window.txt").write_text(f"{start:.9g} {stop:.9g} {spacing:.9g}\n")


def test_command_prints_kick_and_gap(tmp_path, capsys):
    time, out, gs, g3 = injection([100e-9], [0.006], [300e-12], length=260e-9)
    write(tmp_path, time, out, gs, g3, 50e-9, 250e-9)
    assert twotone.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["kick_mv"]) == pytest.approx(6.0, rel=0.02)
    assert float(printed["edge_gap_ps"]) == pytest.approx(300, abs=10)
    assert float(printed["edge_gap_on_ps"]) == pytest.approx(200, abs=10)


def test_command_prints_neither_without_an_injection(tmp_path, capsys):
    time, out, gs, g3 = injection([], [], [], length=260e-9)
    out = out + 0.001 * np.cos(2 * np.pi * 5e6 * time)
    write(tmp_path, time, out, gs, g3, 50e-9, 250e-9)
    assert twotone.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "r_ratio" in printed and "kick_mv" not in printed and "edge_gap" not in printed


@pytest.mark.parametrize("broken", ["no gates", "garbled gates", "other times", "one gate"])
def test_command_fails_on_bad_gate_files(tmp_path, capsys, broken):
    time, out, gs, g3 = injection([100e-9], [0.006], [300e-12], length=260e-9)
    write(tmp_path, time, out, gs, g3, 50e-9, 250e-9)
    gates = tmp_path / "gates.txt"
    if broken == "no gates":
        gates.unlink()
    elif broken == "garbled gates":
        gates.write_text("0 0 0 x\n1e-11 0 1e-11 0\n")
    elif broken == "other times":
        np.savetxt(gates, np.column_stack([time[::2], gs[::2], time[::2], g3[::2]]))
    else:
        np.savetxt(gates, np.column_stack([time, gs]))
    assert twotone.main([str(tmp_path)]) == 2
    assert "kick_mv" not in capsys.readouterr().out


# second simulation: a switch of known charge into a known capacitor

SWITCH_DECK = """switch charge into a known capacitor
{header}
* A pfet switch of MS's size holds OUT at 1.0 V, as does 10 kohm; its gate
* falls at 10 ns and rises at 20 ns, when it opens. The charge it leaves on OUT is read through
* Vsense, and the kick from the waveform.
Vsrc src 0 1.0
Vhold hold 0 1.0
Vgs gs 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 19.95n 0 20.05n {vdd})
Vg3 g3 0 pwl(0 {vdd} 9.75n {vdd} 9.85n 0 20.25n 0 20.35n {vdd})
XMS sw gs src {vdd_node} sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 m=28
Vbody {vdd_node} 0 {vdd}
Vsense sw out 0
Cload out 0 20p
Rhold out hold 10k
.control
tran 10p 30n 0 10p
meas tran q_c integ i(vsense) from=19n to=21.5n
meas tran t_gs when v(gs)={half} rise=1
meas tran t_g3 when v(g3)={half} rise=1
meas tran t_gs_on when v(gs)={half} fall=1
meas tran t_g3_on when v(g3)={half} fall=1
let q_pc = q_c * 1e12
let gap_ps = (t_g3 - t_gs) * 1e12
let gap_on_ps = (t_gs_on - t_g3_on) * 1e12
print q_pc gap_ps gap_on_ps
linearize v(out) v(gs) v(g3)
wrdata out.txt v(out)
wrdata gates.txt v(gs) v(g3)
.endc
.end
"""


def test_kick_and_gap_against_the_charge_and_ngspice_crossings(tmp_path):
    deck = SWITCH_DECK.format(header=model_header(Corner()), vdd=VDD, vdd_node="nw", half=VDD / 2)
    figures = run(deck, tmp_path, expect=("q_pc", "gap_ps"))
    data = np.loadtxt(tmp_path / "out.txt")
    gates = np.loadtxt(tmp_path / "gates.txt")
    time, out, gs, g3 = data[:, 0], data[:, 1], gates[:, 1], gates[:, 3]
    ends = switching.injection_ends(time, gs, 0, 30e-9)
    kick = switching.kick(time, out, ends)
    # the charge left by the switch, on 20 pF, is the kick; the hold
    # resistor takes back under 1 % of it in the 1 ns to the peak
    assert figures["q_pc"] > 0.02
    assert kick == pytest.approx(figures["q_pc"] * 1e-12 / 20e-12, rel=0.10)
    assert switching.edge_gap(time, gs, g3, ends) * 1e12 == pytest.approx(figures["gap_ps"], abs=2)
    starts = switching.injection_ends(time, gs, 0, 30e-9, rising=False)
    assert switching.edge_gap(time, gs, g3, starts, rising=False) * 1e12 == pytest.approx(figures["gap_on_ps"], abs=2)
