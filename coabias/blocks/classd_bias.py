# ----------------------------------------------------------------------------
# classd_bias.py    classd_bias schematic from its sizes
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path
from types import SimpleNamespace

from coabias.sizing.driver import driver_values
from coabias.templates import render

CELL = "classd_bias"
GENERATED = Path(__file__).with_name("classd_bias_sizes.toml")
MAGIC_L_ADD = 0.16      # um, Magic's reading of a res_high_po body

# Sizes not set by the sizing generator, um. A unit of the reference is two
# pfet fingers of unit_w x unit_l on the mirror gate pg.
SIZES = {
    # REF
    "unit_w": 10, "unit_l": 2, "nunit_w": 6, "det_unit_w": 5,
    "mr_w": 2.6, "mr_l": 0.7, "mr_units": 4,
    "rs_top": 1, "rs_bottom": 6, "rs_l": 19.2,
    "ota_in_w": 10, "ota_l": 1, "ref_load_w": 10, "ota_tail_w": 2, "ref_tail_l": 6,
    "cap_w": 10, "cap_l": 10, "small_cap_w": 5, "small_cap_l": 5,
    "pg_cap_units": 2, "vq0_cap_units": 24, "rf_bars": 4, "startup_l": 20,
    # VQBUF
    "qota_in_w": 5, "qota_in_m": 8, "qota_l": 0.5, "qota_load_w": 5, "qota_load_l": 1, "qota_load_m": 4,
    "qota_tail_w": 6, "qota_tail_l": 2,
    "qota_tail_units": 8,
    "mq_w": 5, "mq_l": 0.35, "mq_m": 4, "source_units": 5,
    "rq_bars": 16, "rq_l": 1.0, "cq_w": 10, "cq_l": 10, "cq_units": 354, "cq_direct_units": 0,
    # DET
    "m1r_w": 2.86, "m1r_m": 1, "m1_w": 2.86, "m1_l": 1, "m1_m": 5, "mc_w": 5, "mc_l": 0.35, "mcb_w": 1, "mcb_l": 2, "cg_units": 4, "rg_bars": 2, "rg_l": 20, "cc_w": 10, "cc_l": 6,
    "cc_m": 4,
    # CMP
    "ith_fingers": 14, "ih_fingers": 1, "switch_w": 2, "c1_units": 0, "logic_l": 0.35,
    "inv_wn": 1, "inv_wp": 2, "gate_wn": 1, "gate_wp": 2,
    "buf3_wn": 1, "buf3_wp": 2, "drv3_wn": 5, "drv3_wp": 10, "drv3_m": 1,
    "bufs_wn": 2, "bufs_wp": 4, "drvs_wn": 10, "drvs_wp": 20, "drvs_m": 2,
    # VBP
    "ibp_units": 3, "bota_in_w": 2, "bota_load_w": 4, "bota_tail_units": 1, "bota_tail_w": 0.5,
    "vbp_cap_units": 24,
}


def generated(path=GENERATED):
    data = tomllib.loads(Path(path).read_text())
    return SimpleNamespace(**{name: SimpleNamespace(**values) for name, values in data.items()})


def sizes(overrides=None, path=GENERATED):
    """Hand sizes with the replica counts that follow the generated ones."""
    made = generated(path)
    values = dict(SIZES)
    values["msr_m"] = max(1, round(made.MS.nf * made.MBP.nf / made.M2.nf))
    values["rlr_bars"] = max(1, round(made.M2.nf / made.MBP.nf / made.RL.bars))
    values.update(overrides or {})
    return SimpleNamespace(**values), made


def schematic(overrides=None, cell=CELL, path=GENERATED):
    hand, made = sizes(overrides, path)
    return render("classd_bias.spice.j2", cell=cell, s=hand, z=made,
                  rl_model_l=round(made.RL.bar_l + MAGIC_L_ADD, 3))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

BENCHES = {
    "dc": ("bench_dc.sp.j2", {}),
    "powerup": ("bench_powerup.sp.j2", {"ramps": ["1u", "100u"], "ramp_s": [1e-6, 100e-6], "hold": 20e-6,
                                        "step": "10n"}),
    "release": ("bench_release.sp.j2", {"levels": [1.0, 0.0], "hold": 5e-6, "step": "5n"}),
    "twotone": ("bench_twotone.sp.j2", {"quiet": "30n", "quiet_settle": 10e-9, "carrier": 1.85e9, "step": "30p"}),
    "fall": ("bench_fall.sp.j2", {"quiet": "30n", "quiet_settle": 10e-9, "drive": f"{round(100e-9 * 1.85e9)}/1.85e9",
                                  "fall": "500n", "carrier": 1.85e9, "step": "40p", "high_window": 20e-9}),
    "ramp": ("bench_ramp.sp.j2", {"quiet": "30n", "quiet_settle": 10e-9, "ramp": "500n", "amax": 0.3, "tail": "100n",
                                  "carrier": 1.85e9, "step": "30p", "cload": "20p"}),
    "imd3": ("bench_imd3.sp.j2", {"quiet": "30n", "quiet_settle": 10e-9, "carrier": 1.85e9, "step": "25p",
                                  "settle_periods": 1, "window_periods": 2}),
    "rail": ("bench_rail.sp.j2", {"sinks": [0, 0.75e-3], "points": 100, "start": 1e6, "stop": 1e8,
                                  "band_hz": 1e6, "limit_hz": 30e6}),
}


def bench(name, header="", cell=CELL):
    template, values = BENCHES[name]
    return render(template, header=header, cell=cell, driver=driver_values(), **values)
