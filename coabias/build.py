# ----------------------------------------------------------------------------
# build.py    writes schematics and layouts of the primitives
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .blocks import classd_bias
from .cells import PRIMITIVE_CELLS, primitive
from .layout.magic import run_magic
from .layout.mcap import mos_capacitor
from .layout.mos import LayoutInputError, multi_finger, ratioed_pair
from .layout.resistor import poly_divider, poly_resistor
from .templates import render


def schematic(made):
    return render("primitive.spice.j2", cell=made.cell.name, ports=made.ports,
                  devices=made.devices)


BENCHES = {
    "mirror.sp": ("bench_mirror.sp.j2", {
        "iref": "20u",
        "nfet_pair": "pair_nfet_8to1_w2p00_l0p35",
        "pfet_pair": "pair_pfet_8to1_w2p00_l0p35",
    }),
    "passives.sp": ("bench_passives.sp.j2", {
        "header": "",
        "resistor": "res_hpo_rl570",
        "divider": "res_hpo_vqdiv",
        "capacitor": "mcap_nfet_5p",
        "rail_capacitor": "mcap_nfet_100p",
        "frequency": "1e6",
    }),
}


def write_benches(out):
    folder = Path(out) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    for name, (template, values) in BENCHES.items():
        (folder / name).write_text(render(template, **values))
    for name in classd_bias.BENCHES:
        (folder / f"classd_bias_{name}.sp").write_text(classd_bias.bench(name))


def write_blocks(out):
    folder = Path(out) / "schematic"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{classd_bias.CELL}.spice").write_text(classd_bias.schematic())


def write(primitives, out):
    """Write schematics and Magic scripts, then run Magic once for all layouts."""
    out = Path(out)
    folders = {name: out / name for name in ("schematic", "tcl", "mag", "gds", "magic")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)

    script = []
    for made in primitives:
        name = made.cell.name
        (folders["schematic"] / f"{name}.spice").write_text(schematic(made))
        tcl = made.cell.tcl(folders["mag"].resolve(), folders["gds"].resolve())
        (folders["tcl"] / f"{name}.tcl").write_text(tcl)
        script.append(tcl)
    run_magic("".join(script), folders["magic"])

    missing = [made.cell.name for made in primitives
               if not (folders["gds"] / f"{made.cell.name}.gds").is_file()]
    if missing:
        raise RuntimeError(f"magic wrote no GDS for {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m coabias.build")
    parser.add_argument("--out", default="build")
    sub = parser.add_subparsers(dest="what")
    sub.add_parser("all")
    for kind in ("mos", "pair", "mcap"):
        one = sub.add_parser(kind)
        one.add_argument("--device", required=True)
        one.add_argument("--w", type=float, required=True)
        one.add_argument("--l", type=float, required=True)
        if kind == "mcap":
            one.add_argument("--columns", type=int, required=True)
            one.add_argument("--rows", type=int, required=True)
        else:
            one.add_argument("--nf" if kind == "mos" else "--ratio", type=int, required=True)
    res = sub.add_parser("res")
    res.add_argument("--value", type=float, required=True)
    res.add_argument("--mode", choices=("series", "parallel"), required=True)
    divider = sub.add_parser("divider")
    divider.add_argument("--top", type=int, required=True)
    divider.add_argument("--bottom", type=int, required=True)
    for one in (res, divider):
        one.add_argument("--width", type=float, required=True)
        one.add_argument("--length", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if args.what == "mos":
            made = [multi_finger(args.device, args.w, args.l, args.nf)]
        elif args.what == "pair":
            made = [ratioed_pair(args.device, args.w, args.l, args.ratio)]
        elif args.what == "mcap":
            made = [mos_capacitor(args.device, args.w, args.l, args.columns, args.rows)]
        elif args.what == "res":
            made = [poly_resistor(args.value, args.width, args.length, args.mode)]
        elif args.what == "divider":
            made = [poly_divider(args.top, args.bottom, args.width, args.length)]
        else:
            made = [primitive(name) for name in PRIMITIVE_CELLS]
    except LayoutInputError as error:
        print(f"coabias: {error}", file=sys.stderr)
        return 2
    write(made, args.out)
    if args.what in (None, "all"):
        write_benches(args.out)
        write_blocks(args.out)
    for item in made:
        print(f"built {item.cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
