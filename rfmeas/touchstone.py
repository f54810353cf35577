import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .reader import DataError
from .sparams import read_sweep
from .sweep import db

OPTION_LINE = "# HZ S RI R 50"

MODES = {
    "hg": "high gain (EN high, STEP low, MODE high)",
    "lp": "low power (EN high, STEP low, MODE low)",
    "step": "gain step (EN high, STEP high, MODE high)",
}

# Board parts that the deck prints into board.txt, and how the header names them
WIRES = (
    ("vdd_wire", "Bond wire on VDD"),
    ("vss_wire", "Bond wire on VSS"),
    ("gndrf_wire", "Bond wire on GNDRF"),
    ("gate_coil", "Gate coil, off chip, from port 1 to RFIN"),
)
PADS = (("input_pad_c", "RFIN"), ("output_pad_c", "RFOUT"))
BOARD_NAMES = tuple(f"{name}_{kind}" for name, _ in WIRES for kind in "lr") + tuple(name for name, _ in PADS)


def read_board(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in BOARD_NAMES:
            raise DataError(f"{path}:{number}: cannot read {line.strip()!r}")
        if fields[0] in values:
            raise DataError(f"{path}:{number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise DataError(f"{path}:{number}: cannot read {fields[1]!r} in {fields[0]}") from None
        if not math.isfinite(value) or value <= 0:
            raise DataError(f"{path}:{number}: {fields[0]} is {fields[1]}")
        values[fields[0]] = value

    missing = [name for name in BOARD_NAMES if name not in values]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return values


def board_lines(values):
    lines = [f"{label}: {values[name + '_l'] * 1e9:.4g} nH in series with {values[name + '_r']:.4g} ohm"
             for name, label in WIRES]
    lines += [f"Pad estimate on {pin}: {values[name] * 1e15:.4g} fF to ground" for name, pin in PADS]
    return lines


def data_lines(frequency, sweep):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2:
        raise DataError("fewer than two frequencies")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DataError("frequencies must be positive and ascending")
    if len(sweep) != 4:
        raise DataError(f"{len(sweep)} S-parameters, expected S11, S21, S12 and S22")
    columns = [np.asarray(values, dtype=complex) for values in sweep]
    if any(values.shape != frequency.shape for values in columns):
        raise DataError("an S-parameter and the frequencies differ in length")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise DataError("an S-parameter is not finite")

    for index, f in enumerate(frequency):
        fields = [f"{f:.10g}"]
        for values in columns:
            fields += [f"{values[index].real:.9e}", f"{values[index].imag:.9e}"]
        yield " ".join(fields)


def write(path, frequency, sweep, header):
    # The text is made in full before the file is opened, so a failed input leaves no file
    path = Path(path)
    text = "".join(f"! {line}\n" for line in header) + OPTION_LINE + "\n"
    text += "".join(line + "\n" for line in data_lines(frequency, sweep))
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def describe_commit(root):
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise DataError(f"git: {error.strerror}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DataError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def corner_line(args):
    missing = [name for name in ("corner", "process", "vdd", "temp") if not getattr(args, name)]
    if missing:
        raise DataError(f"no {', '.join(missing)} (give the option or SIGNOFF_{missing[0].upper()})")
    line = f"Corner: {args.corner}, process {args.process}, VDD {args.vdd} V, {args.temp} C"
    passives = [f"{name} {value}" for name, value in (("res", args.res), ("cap", args.cap)) if value]
    return line + (", " + ", ".join(passives) if passives else "")


def parse(argv):
    env = os.environ.get
    parser = argparse.ArgumentParser(prog="rfmeas.touchstone",
                                     description="Touchstone file of the LNA from a bench's sp.dat and board.txt.")
    parser.add_argument("--mode", required=True, choices=sorted(MODES))
    parser.add_argument("--dir", type=Path, default=env("SIGNOFF_DIR") or None,
                        help="folder of sp.dat and board.txt (default $SIGNOFF_DIR)")
    parser.add_argument("--out", type=Path, help="Touchstone file (default lna.s2p in --dir)")
    parser.add_argument("--bench", help="bench that made the data, for the header")
    parser.add_argument("--commit", help="commit for the header (default: git describe --always --dirty)")
    parser.add_argument("--corner", default=env("SIGNOFF_CORNER"))
    parser.add_argument("--process", default=env("SIGNOFF_PROCESS"))
    parser.add_argument("--vdd", default=env("SIGNOFF_VDD"))
    parser.add_argument("--temp", default=env("SIGNOFF_TEMP"))
    parser.add_argument("--res", default=env("SIGNOFF_RES"))
    parser.add_argument("--cap", default=env("SIGNOFF_CAP"))
    args = parser.parse_args(argv)
    if args.dir is None:
        parser.error("no --dir and no SIGNOFF_DIR")
    return args


def main(argv=None):
    args = parse(argv)
    try:
        frequency, sweep = read_sweep(args.dir / "sp.dat")
        board = read_board(args.dir / "board.txt")
        header = ["bacoral LNA on IHP SG13G2, two-port S-parameters from RFIN to RFOUT",
                  f"Mode: {MODES[args.mode]}",
                  corner_line(args),
                  "Port 1: 50 ohm at the board side of the gate coil. Port 2: 50 ohm at RFOUT.",
                  *board_lines(board),
                  f"Commit: {args.commit or describe_commit(Path.cwd())}"]
        if args.bench:
            header.append(f"Bench: {args.bench}")
        results = {"points": len(frequency), "start_ghz": frequency[0] / 1e9, "stop_ghz": frequency[-1] / 1e9,
                   "s21_peak_db": float(np.max(db(sweep[1])))}
        if not math.isfinite(results["s21_peak_db"]):
            raise DataError("S21 is zero throughout")
        write(args.out or args.dir / "lna.s2p", frequency, sweep, header)
    except (DataError, OSError) as error:
        print(f"rfmeas.touchstone: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
