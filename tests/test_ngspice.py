# ----------------------------------------------------------------------------
# test_ngspice.py    batch runner, corner header and figure parsing
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from coabias.sim.ngspice import Corner, SimulationError, model_header, parse_figures, run
from coabias.templates import render

CASES = Path(__file__).parent / "cases"


def test_rc_fall_matches_hand_calculation(tmp_path):
    figures = run((CASES / "rc_fall.sp").read_text(), tmp_path, expect=("t90_10_ns",))
    # 90 % to 10 % of an RC discharge is RC ln 9, 2.197 RC
    assert figures["t90_10_ns"] == pytest.approx(1e3 * 10e-12 * math.log(9) * 1e9, rel=0.01)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="printed no rise_ns"):
        run((CASES / "rc_fall.sp").read_text(), tmp_path, expect=("rise_ns",))


def test_ngspice_error_fails(tmp_path):
    deck = "broken deck\nR1 out 0 1k\nX1 out 0 no_such_subcircuit\n.op\n.end\n"
    with pytest.raises(SimulationError):
        run(deck, tmp_path)


def test_garbled_figure_fails():
    with pytest.raises(SimulationError):
        parse_figures("vq_v = 0.7x\n")


def test_figures_parse():
    assert parse_figures("vq_v = 7.0e-01\nnoise\niq_ua =  120\n") == {"vq_v": 0.7, "iq_ua": 120.0}


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_model_header_files_exist(process):
    for res in ("low", "nom", "high"):
        header = model_header(Corner(process, 1.5, 27, res, res))
        for line in header.splitlines():
            if line.startswith(".include"):
                assert Path(line.split()[1]).is_file(), line


def test_unknown_process_fails():
    with pytest.raises(ValueError):
        Corner("nokit")


def test_mixed_nominal_spread_fails():
    with pytest.raises(ValueError):
        model_header(Corner("tt", 1.5, 27, "nom", "high"))


def test_study_fall_deck_reads_an_rc_discharge(tmp_path):
    deck = render("study_m3_fall.sp.j2", header=".param vdd=1.35", vq=0.7, step=0.2, rail_ohm=25,
                  rl_ohm=475, cload="20p", cwire="0", fingers=0, finger_w=10, l=0.35)
    figures = run(deck, tmp_path, expect=("t90_10_ns",))
    assert figures["t90_10_ns"] == pytest.approx(500 * 20e-12 * math.log(9) * 1e9, rel=0.02)


def test_study_capacitance_deck_reads_known_capacitors(tmp_path):
    netlist = ".subckt known d g s b\nC1 d g 5f\nC2 d b 3f\nC3 g s 7f\nR1 d s 1meg\n.ends known\n"
    deck = render("study_cap_ac.sp.j2", header="", netlist=netlist, cell="known", vd=0.7, vg=0.7,
                  frequency=1e6)
    figures = run(deck, tmp_path, expect=("cgd_ff", "cdb_ff"))
    assert figures["cgd_ff"] == pytest.approx(5.0, rel=0.01)
    assert figures["cdb_ff"] == pytest.approx(3.0, rel=0.01)
