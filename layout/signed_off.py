# Writes the signed-off netlist of a drawn cell from Magic's extraction.
#
# Magic writes pre_layout=0 on every sg13 MOS, with which the kit's model drops the gate fringe
# and shortens the overlap, expecting the extractor to add them back. Magic adds none of it, so
# the signed-off view puts pre_layout=1 back on every MOS and keeps Magic's wiring capacitance.
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^X\S*\s.*\bsg13_(lv|hv)_(nmos|pmos)\b", flags=re.I)
FLAG = re.compile(r"\bpre_layout=0\b")


def signed_off(text):
    lines = []
    devices = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        if MOS.match(line):
            if len(FLAG.findall(line)) != 1:
                raise ValueError(f"line {number}: a MOS without exactly one pre_layout=0")
            line = FLAG.sub("pre_layout=1", line)
            devices += 1
        lines.append(line)
    if devices == 0:
        raise ValueError("no sg13 MOS in the netlist")
    return "\n".join(lines) + "\n", devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="signed_off")
    parser.add_argument("extracted", type=Path, help="Magic's netlist from signoff extract")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        text, devices = signed_off(args.extracted.read_text())
    except OSError as error:
        sys.exit(f"signed_off: {args.extracted}: {error.strerror}")
    except ValueError as error:
        sys.exit(f"signed_off: {args.extracted}: {error}")

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"signed_off: {devices} MOS with pre_layout=1 in {args.output}")


if __name__ == "__main__":
    main()
