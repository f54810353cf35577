import argparse
import sys

from . import latchup, spacing
from .gds import Cell, LayoutError
from .layers import METAL1


def parse(argv):
    parser = argparse.ArgumentParser(prog="layoutrules",
                                     description="Latch-up tie distance and wide-line spacing of a GDS cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        cell = Cell(args.gds, args.cell)
        cell.region(METAL1, required=True)
        figures = latchup.measure(cell)
        figures.update(spacing.measure(cell))
    except LayoutError as error:
        print(f"layoutrules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
