# Adds EXTBlock (111/0) over every rppd that Magic wrote, which the kit's DRC (Rppd.d) and device
# recognition need and Magic's GDS output lacks. The block covers the resistor's poly (its heads on
# GatPoly, its body on the layers that Magic writes for it) with 0.18 um to spare, so it coincides
# with the pSD that the generator draws.
import argparse
import sys

import klayout.db as db

POLY = ((5, 0), (52, 0), (128, 0))
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(layout):
    layers = [layout.layer(*pair) for pair in POLY]
    block = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    cells = 0
    for cell in layout.each_cell():
        if not cell.name.lower().startswith("rppd"):
            continue
        region = db.Region()
        for layer in layers:
            region += db.Region(cell.shapes(layer))
        if region.is_empty():
            raise ValueError(f"cell {cell.name} has no poly")
        cell.shapes(block).insert(region.merged().sized(grow))
        cells += 1
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="extblock")
    parser.add_argument("gds", help="GDS rewritten in place")
    parser.add_argument("--least", type=int, default=1, help="fewest rppd cells expected")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"extblock: {args.gds}: {error}")
    try:
        cells = add_extblock(layout)
    except ValueError as error:
        sys.exit(f"extblock: {args.gds}: {error}")
    if cells < args.least:
        sys.exit(f"extblock: {args.gds}: {cells} rppd cells, expected at least {args.least}")
    layout.write(args.gds)
    print(f"extblock: EXTBlock over {cells} rppd cells in {args.gds}")


if __name__ == "__main__":
    main()
