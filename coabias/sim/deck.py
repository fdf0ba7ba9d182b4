# ----------------------------------------------------------------------------
# deck.py    sign-off decks made runnable on their own
# ----------------------------------------------------------------------------
from .ngspice import model_header


def standalone(deck, corner, netlist):
    """A bench deck with the corner's models and the block's netlist after its title line."""
    title, _, body = deck.partition("\n")
    return "\n".join([title, model_header(corner), netlist, body])
