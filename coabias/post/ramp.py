# ----------------------------------------------------------------------------
# ramp.py    OUT crossings of VQ + B / 2 during an envelope ramp
# ----------------------------------------------------------------------------
import sys

from .waveform import read_numbers, read_waveform, report

# OUT must pass this far beyond the level on each side for a crossing to
# count, so carrier ripple on a clean edge is not counted twice
DEADBAND_V = 0.005


def crossings(value, quiet):
    """Crossings of quiet + B / 2, B being the highest value above quiet."""
    lift = value.max() - quiet
    if lift < 4 * DEADBAND_V:
        return 0, lift
    level = quiet + lift / 2
    state = None
    count = 0
    for sample in value:
        if sample > level + DEADBAND_V / 2:
            new = True
        elif sample < level - DEADBAND_V / 2:
            new = False
        else:
            continue
        if state is not None and new != state:
            count += 1
        state = new
    return count, lift


def figures(folder):
    (quiet,) = read_numbers(folder / "quiet.txt", 1)
    _, value = read_waveform(folder / "out.txt")
    count, lift = crossings(value, quiet)
    return {"ramp_b_v": lift, "edges": count}


def main(argv=None):
    return report("ramp", argv, figures)


if __name__ == "__main__":
    sys.exit(main())
