import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "lna.spice"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", flags=re.I)


def fail(message):
    print(f"run_deck: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set (run as a signoff command bench)")
    return Path(value)


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        fail(f"{path}: {error.strerror}")


def absolute_includes(text, folder, replace=None):
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (folder / match.group(1)).resolve()
            line = f".include {replace.get(target, target) if replace else target}"
        lines.append(line)
    return lines


def top_with_netlist_core(netlist, folder):
    # The top level as drawn around the core: its own include of the schematic core is swapped for
    # the bench's netlist, which is the extraction once lna_core has its layout.
    if not netlist.is_file():
        fail(f"no netlist {netlist}")
    core = (TOP.parent / "lna_core.spice").resolve()
    text = "\n".join(absolute_includes(read(TOP), TOP.parent, {core: netlist.resolve()})) + "\n"
    if str(netlist.resolve()) not in text:
        fail(f"{TOP} has no include of {core.name} to replace")
    copy = folder / "lna_netlist_core.spice"
    copy.write_text(text)
    return copy


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_deck")
    parser.add_argument("deck", type=Path)
    parser.add_argument("data", help="file that the deck must write")
    parser.add_argument("--core", choices=("schematic", "netlist"), required=True,
                        help="lna_core from cells/ or from $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)

    header = environment("SIGNOFF_HEADER")
    folder = environment("SIGNOFF_DIR")
    deck_lines = read(args.deck).splitlines()
    if not deck_lines:
        fail(f"{args.deck} is empty")

    replace = None
    if args.core == "netlist":
        replace = {TOP.resolve(): top_with_netlist_core(environment("SIGNOFF_NETLIST"), folder)}

    # Title first, then the corner's models, temperature and parameters, then the deck.
    body = absolute_includes("\n".join(deck_lines[1:]), args.deck.parent, replace)
    if replace and not any(str(path) in line for line in body for path in replace.values()):
        fail(f"{args.deck} does not include {TOP.relative_to(ROOT)}, so it has no core to take from the netlist")
    run_deck = folder / args.deck.name
    # The header's parameters are given again after the deck's own defaults (board.spice's wires
    # and reference), so that a row's or a crossing's values win.
    header_text = read(header).rstrip()
    given = [line for line in header_text.splitlines() if line.lower().startswith(".param")]
    end = next((index for index, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    body[end:end] = given
    run_deck.write_text("\n".join([deck_lines[0], header_text, *body]) + "\n")

    data = folder / args.data
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{run_deck.stem}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"^\s*error", line, flags=re.I)]
    if result.returncode != 0 or errors:
        fail(f"ngspice failed on {run_deck} (exit {result.returncode}) {' | '.join(errors[:3])}")
    if not data.is_file():
        fail(f"ngspice wrote no {args.data} in {folder}")
    if args.core == "schematic":
        print(f"{args.deck.name} simulated the schematic of lna_core, not its extraction")


if __name__ == "__main__":
    main()
