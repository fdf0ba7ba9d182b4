# ----------------------------------------------------------------------------
# rules.py    sky130 layout rule values used by the primitives
# ----------------------------------------------------------------------------
# Only the rules that the primitives draw against are listed. Magic's full
# deck and the kit's KLayout deck still judge every layout.

GRID = 5

RULES = {
    # diffusion and tap
    "difftap.1":  150,     # diffusion or tap width
    "difftap.2":  420,     # transistor width
    "difftap.3":  270,     # diffusion to diffusion spacing
    "difftap.8":  180,     # n-well enclosure of p+ diffusion
    "difftap.9":  340,     # n+ diffusion to n-well spacing
    "difftap.10": 180,     # n-well enclosure of n+ tap
    "difftap.11": 130,     # p+ tap to n-well spacing

    # poly
    "poly.1a":    150,     # poly width
    "poly.1b":    350,     # lvt pfet gate length
    "poly.2":     210,     # poly spacing
    "poly.4":      75,     # poly to diffusion spacing
    "poly.7":     250,     # diffusion extension beyond gate
    "poly.8":     130,     # poly extension beyond diffusion

    # licon
    "licon.1":    170,     # contact size
    "licon.2":    170,     # contact spacing
    "licon.5a":    40,     # diffusion enclosure of contact
    "licon.5c":    60,     # diffusion enclosure of contact, one direction
    "licon.7":    120,     # tap enclosure of contact, one direction
    "licon.8":     50,     # poly enclosure of contact
    "licon.8a":    80,     # poly enclosure of contact, one direction
    "licon.11":    55,     # diffusion contact to gate
    "licon.14":   190,     # poly contact to diffusion

    # local interconnect
    "li.1":       170,     # width
    "li.3":       170,     # spacing
    "li.5":        80,     # enclosure of contact, one direction
    "li.6":     56100,     # area, nm2

    # mcon and metal 1
    "ct.1":       170,     # mcon size
    "ct.2":       190,     # mcon spacing
    "m1.1":       140,     # width
    "m1.2":       140,     # spacing
    "m1.4":        30,     # enclosure of mcon
    "m1.5":        60,     # enclosure of mcon, one direction
    "m1.6":     83000,     # area, nm2

    # via and metal 2
    "via.1a":     150,     # via size
    "via.2":      170,     # via spacing
    "via.4a":      55,     # metal 1 enclosure of via
    "via.5a":      85,     # metal 1 enclosure of via, one direction
    "m2.1":       140,     # width
    "m2.2":       140,     # spacing
    "m2.4":        55,     # enclosure of via
    "m2.5":        85,     # enclosure of via, one direction

    # wells
    "nwell.1":    840,     # width
    "nwell.2a":  1270,     # spacing
    "lvtn.4b":    180,     # lvtn enclosure of gate
}


def rule(name):
    """Value of one rule in nm; an unknown name is an error."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in the sky130 table") from None


def on_grid(value):
    """Round a length in nm up to the manufacturing grid."""
    return -(-int(value) // GRID) * GRID
