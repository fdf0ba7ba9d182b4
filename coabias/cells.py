# ----------------------------------------------------------------------------
# cells.py    primitive cells that the project signs off
# ----------------------------------------------------------------------------
from .layout.mos import dnw_nfet, multi_finger, ratioed_pair

PRIMITIVE_CELLS = {
    "mos_nfet_w2p00_l0p35_nf8":   lambda: multi_finger("nfet_01v8_lvt", 2.0, 0.35, 8),
    "mos_pfet_w2p00_l0p35_nf8":   lambda: multi_finger("pfet_01v8_lvt", 2.0, 0.35, 8),
    "pair_nfet_8to1_w2p00_l0p35": lambda: ratioed_pair("nfet_01v8_lvt", 2.0, 0.35, 8),
    "pair_pfet_8to1_w2p00_l0p35": lambda: ratioed_pair("pfet_01v8_lvt", 2.0, 0.35, 8),
    "dnw_nfet_w2p00_l0p35_nf8":    lambda: dnw_nfet(2.0, 0.35, 8),
    "dnw_nfet_w2p00_l0p35_nf8_bd": lambda: dnw_nfet(2.0, 0.35, 8, body_to_drain=True),
}


def primitive(name):
    made = PRIMITIVE_CELLS[name]()
    if made.cell.name != name:
        raise ValueError(f"cell table names {name} but the generator drew {made.cell.name}")
    return made
