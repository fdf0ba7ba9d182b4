# ----------------------------------------------------------------------------
# crossing.py    a classd_bias bench at a crossing of process and passives
# ----------------------------------------------------------------------------
import argparse
import importlib
import sys

from coabias.blocks import classd_bias
from coabias.post.waveform import WaveformError
from coabias.sim.command import BenchError, crossed_header, environment, parameters
from coabias.sim.ngspice import SimulationError, figure_lists, run


def deck(bench, header, netlist, values):
    """The sign-off deck of bench around the crossed header, the bench values and the cell."""
    title, _, body = classd_bias.bench(bench).partition("\n")
    settings = "".join(f".param {name}={value}\n" for name, value in sorted(values.items()))
    return "\n".join([title, header + settings, f".include {netlist}", body])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coabias.sim.crossing")
    parser.add_argument("bench", choices=sorted(classd_bias.BENCHES))
    parser.add_argument("spread", choices=("low", "high"), help="res and cap corner of the crossing")
    parser.add_argument("--post", help="post module of the bench, under coabias.post")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = environment()
        text = deck(args.bench, crossed_header(header.read_text(), args.spread), netlist.resolve(), parameters())
        run(text, folder)
        printed = figure_lists((folder / "run.log").read_text())
        extra = importlib.import_module(f"coabias.post.{args.post}").figures(folder) if args.post else {}
        if not printed and not extra:
            raise BenchError(f"bench {args.bench} printed no figure")
    except (BenchError, SimulationError, WaveformError) as error:
        print(f"crossing {args.bench} {args.spread}: {error}", file=sys.stderr)
        return 1
    for name, values in printed.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    for name, value in extra.items():
        for one in value if isinstance(value, (list, tuple)) else [value]:
            print(f"{name} = {one:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
