# ----------------------------------------------------------------------------
# classd_bias.py    classd_bias schematic from its sizes
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path
from types import SimpleNamespace

from coabias.sim.loop import FORCE_V, INJECTING_V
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
    "core_p_w": 10, "core_p_l": 10, "core_p_fingers": 4, "core_load_w": 20, "core_load_l": 20, "core_load_fingers": 1,
    "pair_w": 10, "pair_l": 2, "ma_fingers": 4, "pair_ratio": 16,
    "mr_w": 20, "mr_l": 10, "mr_fingers": 4,
    "core_bar_l": 20, "r1_bars": 5, "r2_bars": 14, "rp_bars": 2, "deg_bars": 2, "deg_l": 83.4,
    "core_in_w": 10, "core_in_l": 12, "core_in_fingers": 8, "core_in_bars": 1, "core_in_bar_l": 104.5, "pc_cap_units": 24,
    "rs_top": 2, "rs_bottom": 33, "rs_l": 2.34,
    "ota_in_w": 10, "ota_l": 6, "ota_in_fingers": 4, "ref_load_w": 10, "ref_load_l": 10, "ref_load_fingers": 1,
    "ota_tail_w": 2, "ota_tail_m": 1, "ota_diode_m": 1, "core_tail_l": 20, "core_tail_m": 4, "ota_bias_l": 2.5, "ota_bias_m": 1,
    "tail_filter_bars": 32, "tail_filter_l": 80, "tail_filter_units": 24,
    "cap_w": 10, "cap_l": 10, "small_cap_w": 5, "small_cap_l": 5,
    "pg_cap_units": 24, "rz_bars": 1, "vq0_cap_units": 24, "rf_bars": 1, "rf_l": 80.1,
    "sense_w": 2, "startup_l": 20, "kick_l": 4, "kick_sense_w": 2, "kick_sense_m": 1, "su_sense_m": 4,
    # VQBUF
    "qin_w": 30, "qin_l": 0.6, "qota_tail_w": 6, "qota_tail_l": 2, "qota_tail_units": 6, "qsrc_units": 3.5, "qsrc_w": 10, "qsrc_l": 2,
    "mq_w": 20, "mq_l": 0.35, "qn_l": 1, "source_units": 9,
    "rq_bars": 14, "rq_l": 1.0, "cq_w": 10, "cq_l": 10, "cq_units": 400, "cq_direct_units": 0,
    # DET
    "m1r_w": 2.86, "m1r_m": 1, "m1_w": 2.86, "m1_l": 1, "m1_m": 5, "mc_w": 5, "mc_l": 0.35, "mcb_w": 1, "mcb_l": 2, "cg_units": 4, "rg_bars": 2, "rg_l": 20, "cc_w": 32, "cc_l": 32,
    # CMP
    "ith_fingers": 14, "ih_fingers": 1, "switch_w": 2, "c1_units": 0, "logic_l": 0.35,
    "su_delay_bars": 27, "su_delay_l": 80, "su_delay_units": 8,
    "inv_wn": 1, "inv_wp": 2, "buf_e_wn": 1, "buf_e_wp": 2, "sense_stages": 3, "delay_wp": 1, "m3d_fingers": 16, "gate_wn": 1, "gate_wp": 2,
    "buf3_wn": 2, "buf3_wp": 2, "m3d_wn": 4, "m3d_wp": 1, "drv3_wn": 15, "drv3_wp": 10, "drv3_m": 1,
    "bufs_wn": 2, "bufs_wp": 4, "drvs_wn": 10, "drvs_wp": 20, "drvs_m": 2,
    # VBP
    "ibp_units": 3, "bota_in_w": 2, "bota_in_l": 6, "bota_load_w": 4, "bota_load_l": 2, "bota_tail_units": 1, "bota_tail_w": 2, "bota_deg_bars": 2, "bota_deg_l": 80,
    "vbp_cap_units": 96,
}


def generated(path=GENERATED):
    data = tomllib.loads(Path(path).read_text())
    return SimpleNamespace(**{name: SimpleNamespace(**values) for name, values in data.items()})


def sizes(overrides=None, path=GENERATED):
    """Hand sizes with the replica counts that follow the generated ones."""
    made = generated(path)
    values = dict(SIZES)
    values["rlr_bars"] = max(1, round(made.M2.nf / made.MBP.nf / made.RL.bars))
    values.update(overrides or {})

    # QNA and QNB at MQ's density, MQ idling at the rail's source and IBP units
    folded_units = values["qsrc_units"] - values["qota_tail_units"] / 2
    values["qn_w"] = round(values["mq_w"] * values["qn_l"] / values["mq_l"] * folded_units
                           / (values["source_units"] + values["ibp_units"]), 2)
    values.update(overrides or {})
    return SimpleNamespace(**values), made


def schematic(overrides=None, cell=CELL, path=GENERATED):
    hand, made = sizes(overrides, path)
    return render("classd_bias.spice.j2", cell=cell, s=hand, z=made,
                  rl_model_l=round(made.RL.bar_l + MAGIC_L_ADD, 3))


def supply_pfets(netlist):
    """Names of the pfets that draw the supply current: source on VDD, or on a node that only a
    chain of resistors ties to VDD (the degenerated mirrors of the reference)."""
    instances = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    fed = {"VDD"}
    grown = True
    while grown:
        grown = False
        for words in instances:
            if "res_high_po" in words[4] and (words[1] in fed) != (words[2] in fed):
                fed.add(words[2] if words[1] in fed else words[1])
                grown = True
    return [words[0] for words in instances if "pfet" in words[5] and words[3] in fed and words[1] != words[3]]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

BENCHES = {
    "dc": ("bench_dc.sp.j2", {}),
    "powerup": ("bench_powerup.sp.j2", {"ramps": ["1u", "100u"], "ramp_s": [1e-6, 100e-6], "hold": 20e-6,
                                        "step": "50n", "force": None}),
    "powerup_inject": ("bench_powerup.sp.j2", {"ramps": ["1u", "100u"], "ramp_s": [1e-6, 100e-6], "hold": 40e-6,
                                               "step": "50n", "force": FORCE_V, "injecting_v": INJECTING_V}),
    "powerup_inject_fast": ("bench_powerup.sp.j2", {"ramps": ["1u"], "ramp_s": [1e-6], "hold": 40e-6, "step": "50n",
                                                    "force": FORCE_V, "injecting_v": INJECTING_V}),
    "release": ("bench_release.sp.j2", {"levels": [1.0, 0.0], "hold": 5e-6, "step": "5n"}),
    "twotone": ("bench_twotone.sp.j2", {"quiet": "30n", "quiet_settle": 10e-9, "carrier": 1.85e9, "step": "30p"}),
    "ripple": ("bench_ripple.sp.j2", {"quiet_settle": 10e-9, "carrier": 1.85e9, "step": "30p",
                                      "ripple_v": 0.02, "supply_low": 1.35, "supply_high": 1.95, "reference": False}),
    "ripple_move": ("bench_ripple.sp.j2", {"quiet_settle": 10e-9, "carrier": 1.85e9, "step": "30p",
                                           "ripple_v": 0.02, "supply_low": 1.35, "supply_high": 1.95,
                                           "reference": True}),
    "fall": ("bench_fall.sp.j2", {"quiet": "30n", "quiet_settle": 10e-9, "drive": f"{round(100e-9 * 1.85e9)}/1.85e9",
                                  "fall": "500n", "carrier": 1.85e9, "step": "100p", "high_window": 20e-9}),
    "ramp": ("bench_ramp.sp.j2", {"quiet": "30n", "quiet_settle": 10e-9, "ramp": "500n", "amax": 0.3, "tail": "100n",
                                  "carrier": 1.85e9, "step": "30p", "cload": "20p"}),
    "imd3": ("bench_imd3.sp.j2", {"quiet": "30n", "quiet_settle": 10e-9, "carrier": 1.85e9, "step": "25p",
                                  "settle_periods": 1, "window_periods": 2}),
    "supply": ("bench_supply.sp.j2", {"start": "2u", "hold": "20u", "top": 1.95, "step": "20n", "force": None}),
    "supply_inject": ("bench_supply.sp.j2", {"start": "2u", "hold": "20u", "top": 1.95, "step": "20n",
                                             "force": FORCE_V}),
    "rail": ("bench_rail.sp.j2", {"sinks": [0, 0.75e-3], "points": 100, "start": 1e6, "stop": 1e8,
                                  "band_hz": 1e6, "limit_hz": 30e6}),
}


def bench(name, header="", cell=CELL):
    template, values = BENCHES[name]
    return render(template, header=header, cell=cell, driver=driver_values(), **values)
