import argparse

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)


def draw(path, wires, name="antenna_gate"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    for row, wire in enumerate(wires):
        y = 5.0 * row

        # minimum NMOS gate, 0.15 um wide and 0.13 um long, with no diode on its net
        box(ACTIV, -0.5, y, 0.63, y + 0.15)
        box(GATPOLY, 0, y - 0.18, 0.13, y + 0.7)
        box(GATPOLY, -0.1, y + 0.62, 0.23, y + 0.98)
        box(CONT, -0.015, y + 0.72, 0.145, y + 0.88)

        # pad over the contact and a 0.16 um Metal1 wire of the given length
        box(METAL1, -0.05, y + 0.67, 0.18, y + 0.93)
        box(METAL1, 0.18, y + 0.72, 0.18 + wire, y + 0.88)
    layout.write(str(path))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Minimum gates, each on a Metal1 wire of its own, for the antenna tests.")
    parser.add_argument("gds")
    parser.add_argument("--wire", type=float, action="append", required=True,
                        help="wire length in um, once for each gate, drawn from the bottom up")
    args = parser.parse_args()
    draw(args.gds, args.wire)
