import argparse
import os
import sys
import tempfile
from pathlib import Path

from layoutrules.__main__ import check_netlist
from layoutrules.gds import Cell, LayoutError

from .deck import SURVEY, AntennaError, count, kit_deck, run, worst


def parse(argv):
    parser = argparse.ArgumentParser(prog="antenna", description="Violations of the kit's antenna deck on a GDS cell.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", required=True, help="cell to check")
    parser.add_argument("--netlist", type=Path, help="netlist that must define the cell as a subcircuit")
    parser.add_argument("--deck", type=Path, help="antenna deck (default: the kit's under $PDK_ROOT, else /opt/pdk)")
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR") or None,
                        help="folder for the report and logs (default $SIGNOFF_DIR, else a temporary one)")
    parser.add_argument("--klayout", default="klayout", help="KLayout executable")
    return parser.parse_args(argv)


def measure(args, folder):
    Cell(args.gds, args.cell)
    if args.netlist is not None:
        check_netlist(args.netlist, args.cell)
    deck = args.deck or kit_deck()
    report = run(deck, args.gds, args.cell, folder, args.klayout)
    figures = {"violations": 0}
    for rule, number in count(report, args.cell).items():
        figures["violations"] += number
        figures[f"ant_{rule}"] = number

    survey = run(deck, args.gds, args.cell, folder, args.klayout, name="survey", limits=SURVEY)
    figures.update(worst(survey, args.cell))
    return figures


def main(argv=None):
    args = parse(argv)
    try:
        if args.dir is None:
            with tempfile.TemporaryDirectory() as folder:
                figures = measure(args, Path(folder))
        else:
            figures = measure(args, args.dir)
    except (AntennaError, LayoutError) as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
