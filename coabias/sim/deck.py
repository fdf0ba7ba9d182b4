# ----------------------------------------------------------------------------
# deck.py    sign-off decks made runnable on their own
# ----------------------------------------------------------------------------
from .ngspice import model_header


def standalone(deck, corner, netlist, parameters=""):
    """A bench deck with the corner's models, the bench parameters that sign-off would set, and the
    block's netlist after its title line."""
    title, _, body = deck.partition("\n")
    settings = f".param {parameters}\n" if parameters else ""
    return "\n".join([title, model_header(corner) + settings, netlist, body])
