import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.simulate import Setting, SimulationError, run  # noqa: E402


def parameter(text):
    name, equals, value = text.partition("=")
    if not equals or not name or not value:
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_deck")
    parser.add_argument("deck", type=Path)
    parser.add_argument("data", help="last file that the deck must write")
    parser.add_argument("--core", choices=("schematic", "netlist"), required=True,
                        help="the cells of cells/, or those that $SIGNOFF_NETLIST defines in place of their schematics")
    parser.add_argument("--param", type=parameter, action="append", default=[], metavar="NAME=VALUE",
                        help="a deck parameter, given after the deck's own and the header's")
    args = parser.parse_args(argv)

    try:
        setting = Setting.from_environment(schematic=args.core == "schematic")
        run(args.deck, args.data, setting, **dict(args.param))
    except SimulationError as error:
        print(f"run_deck: {error}", file=sys.stderr)
        sys.exit(1)
    if args.core == "schematic":
        print(f"{args.deck.name} simulated the schematics of cells/, not the netlist")


if __name__ == "__main__":
    main()
