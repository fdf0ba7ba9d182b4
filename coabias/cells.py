# ----------------------------------------------------------------------------
# cells.py    primitive cells that the project signs off
# ----------------------------------------------------------------------------
from .layout.mos import dnw_nfet, multi_finger, ratioed_pair
from .layout.mcap import mos_capacitor
from .layout.resistor import poly_divider, poly_resistor

PRIMITIVE_CELLS = {
    "mos_nfet_w2p00_l0p35_nf8":   lambda: multi_finger("nfet_01v8_lvt", 2.0, 0.35, 8),
    "mos_pfet_w2p00_l0p35_nf8":   lambda: multi_finger("pfet_01v8_lvt", 2.0, 0.35, 8),
    "pair_nfet_8to1_w2p00_l0p35": lambda: ratioed_pair("nfet_01v8_lvt", 2.0, 0.35, 8),
    "pair_pfet_8to1_w2p00_l0p35": lambda: ratioed_pair("pfet_01v8_lvt", 2.0, 0.35, 8),
    "dnw_nfet_w2p00_l0p35_nf8":    lambda: dnw_nfet(2.0, 0.35, 8),
    "dnw_nfet_w2p00_l0p35_nf8_bd": lambda: dnw_nfet(2.0, 0.35, 8, body_to_drain=True),
    "res_hpo_rl570":               lambda: poly_resistor(570, 1.41, 3.6, "parallel", name="res_hpo_rl570"),
    "res_hpo_vqdiv":               lambda: poly_divider(1, 7, 0.69, 20.0, name="res_hpo_vqdiv"),
    "mcap_nfet_5p":                lambda: mos_capacitor("nfet_01v8_lvt", 5.0, 5.0, 7, 4, name="mcap_nfet_5p"),
    "mcap_nfet_100p":              lambda: mos_capacitor("nfet_01v8_lvt", 10.0, 10.0, 14, 10, name="mcap_nfet_100p"),
}


def primitive(name):
    made = PRIMITIVE_CELLS[name]()
    if made.cell.name != name:
        raise ValueError(f"cell table names {name} but the generator drew {made.cell.name}")
    return made
