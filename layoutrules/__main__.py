import argparse
import re
import sys
from pathlib import Path

from . import latchup, spacing
from .gds import Cell, LayoutError
from .layers import METAL1


def parse(argv):
    parser = argparse.ArgumentParser(prog="layoutrules",
                                     description="Latch-up tie distance and wide-line spacing of a GDS cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", type=Path, help="netlist that must define the cell as a subcircuit")
    return parser.parse_args(argv)


def check_netlist(path, name):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"{path}: unreadable: {error.strerror}") from None
    if not re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise LayoutError(f"{path} defines no subcircuit {name}")


def main(argv=None):
    args = parse(argv)
    try:
        cell = Cell(args.gds, args.cell)
        if args.netlist is not None:
            check_netlist(args.netlist, cell.name)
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
