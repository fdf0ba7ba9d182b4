# ----------------------------------------------------------------------------
# test_crossings.py    classd_bias rows at crossings outside the corners
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from coabias.blocks import classd_bias
from coabias.sim.deck import standalone
from coabias.sim.ngspice import Corner, figure_lists, run
from coabias.sizing.generator import load_limits, spec_row

OWN_ROWS = Path(__file__).parents[1] / "signoff" / "classd_bias.toml"

# The crossing runs of studies/classd_crossings.py that missed a row on the
# reference of milestone 2b; each is kept as a case. Corner: process, vdd,
# temp, res and cap. vout_max at ss and fs with res and cap low has no case
# here: the own sign-off row vout_max_rlow holds all eight of those points
# at both spacings and both drives.
CASES = [
    ("vq",         Corner("ff", 1.35, 125, "high", "high")),
    ("vq",         Corner("ff", 1.95, 125, "high", "high")),
    ("vq",         Corner("sf", 1.35, 125, "high", "high")),
    ("vq",         Corner("sf", 1.95, 125, "high", "high")),
    ("vq_powerup", Corner("ff", 1.35, 125, "high", "high")),
    ("vq_powerup", Corner("ff", 1.95, 125, "high", "high")),
    ("vq_powerup", Corner("sf", 1.35, 125, "high", "high")),
    ("vq_powerup", Corner("sf", 1.95, 125, "high", "high")),
]

# bench and parameters of each row
BENCHES = {
    "vq":         ("dc", ""),
    "vq_powerup": ("powerup", ""),
}


@pytest.mark.parametrize("row, corner", CASES, ids=[f"{row}-{corner.name}" for row, corner in CASES])
def test_row_holds_at_the_crossing(tmp_path, row, corner):
    limits = spec_row({"spec": load_limits()["spec"] + load_limits(OWN_ROWS)["spec"]}, row)
    bench, parameters = BENCHES[row]
    deck = standalone(classd_bias.bench(bench), corner, classd_bias.schematic(), parameters)
    figure = limits["figure"].split(".")[1]
    run(deck, tmp_path, expect=(figure,))
    for value in figure_lists((tmp_path / "run.log").read_text())[figure]:
        assert limits.get("min", value) <= value <= limits.get("max", value), f"{row} {value:.4g} at {corner.name}"
