"""The vilmar command."""

import argparse
import sys
from pathlib import Path

from vilmar.kit import DEFAULT_KIT, Kit, KitError
from vilmar.layout.tech import LayoutError
from vilmar.netlist import NetlistError


def progress(message):
    print(f"vilmar: {message}", flush=True)


def layout(args):
    from vilmar.layout import lna
    from vilmar.layout.tech import Tech

    if args.cell not in lna.CELLS:
        raise LayoutError(f"no layout generator for cell {args.cell} (known: {', '.join(lna.CELLS)})")
    tech = Tech(Kit(args.kit))
    netlist = Path(args.netlist or f"build/lna/{args.cell}.spice")
    output = Path(args.output or f"build/gds/{args.cell}.gds")
    progress(f"layout {args.cell}: sizes from {netlist}")
    drawn = lna.CELLS[args.cell](tech, netlist)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawn.write(str(output))
    top = drawn.top_cell()
    box = top.dbbox()
    progress(f"layout {args.cell}: {box.width():.3f} x {box.height():.3f} um written to {output}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="vilmar", description="Sizing and layout of RF blocks on IHP SG13G2.")
    top.add_argument("--kit", default=DEFAULT_KIT, help=f"kit under $PDK_ROOT (default {DEFAULT_KIT})")
    steps = top.add_subparsers(dest="step", metavar="STEP", required=True)

    step = steps.add_parser("layout", help="draw a cell's layout from its schematic netlist")
    step.add_argument("cell", metavar="CELL")
    step.add_argument("--netlist", help="schematic netlist (default build/lna/CELL.spice)")
    step.add_argument("--output", help="GDS file (default build/gds/CELL.gds)")
    step.set_defaults(run=layout)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except KitError as error:
        print(f"vilmar: {error}", file=sys.stderr)
        return 2
    except (LayoutError, NetlistError) as error:
        print(f"vilmar: {args.step}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
