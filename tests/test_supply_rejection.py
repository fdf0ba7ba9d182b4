# ----------------------------------------------------------------------------
# test_supply_rejection.py    ripple bench against the AC response to VDD
# ----------------------------------------------------------------------------
import pytest

from coabias.blocks import classd_bias
from coabias.post.ripple import worst_phase
from coabias.sim.ngspice import Corner
from studies import classd_supply_rejection as study

SPACING = 10e6


def test_ripple_move_matches_the_ac_response(tmp_path):
    # The worst-phase move of b_v per volt of ripple, read from the transient ripple bench,
    # against |OUT / VDD| of the AC run with the injection held on, at the spacing. The ripple
    # bench takes the quiescent level over a whole ripple period, so b_v moves as OUT's top.
    netlist = classd_bias.schematic()
    frequency, traces = study.ac_response(Corner(), netlist, True, tmp_path / "ac")
    clean, rippled = study.ripple_runs(Corner(), netlist, SPACING, tmp_path / "ripple")
    _, _, per_v = worst_phase({phase: value["b_v"] for phase, value in rippled.items()},
                              clean["b_v"], study.RIPPLE_V)
    ac = study.at(frequency, traces["h_out"], SPACING)
    assert per_v / ac == pytest.approx(1, abs=0.4)


def test_ac_response_refuses_a_rest_state_with_the_injection_on(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "INJECTING_V", -1.0)
    with pytest.raises(study.WaveformError, match="at rest"):
        study.ac_response(Corner(), classd_bias.schematic(), False, tmp_path)
