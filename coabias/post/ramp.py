# ----------------------------------------------------------------------------
# ramp.py    OUT crossings of VQ + B / 2 during an envelope ramp
# ----------------------------------------------------------------------------
import sys

import numpy as np

from .waveform import WaveformError, read_numbers, read_waveform, run_folder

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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = run_folder(argv)
        (quiet,) = read_numbers(folder / "quiet.txt", 1)
        _, value = read_waveform(folder / "out.txt")
        count, lift = crossings(value, quiet)
    except WaveformError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 2
    print(f"ramp_b_v = {lift:.6g}")
    print(f"edges = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
