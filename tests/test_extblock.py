import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from extblock import add_extblock, main  # noqa: E402


def layout_with(cells):
    """A top cell holding one instance of each (name, [(layer, datatype, box in nm)]) cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells:
        cell = layout.create_cell(name)
        for layer, datatype, box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return layout


def extblock_box(layout, name):
    cell = layout.cell(name)
    return db.Region(cell.shapes(layout.layer(111, 0))).bbox()


class ExtblockTest(unittest.TestCase):
    def test_block_covers_heads_and_body_by_180_nm(self):
        layout = layout_with([("rppd_A", [(5, 0, (-250, 10000, 250, 10430)), (5, 0, (-250, -10430, 250, -10000)),
                                          (128, 0, (-250, -10000, 250, 10000))])])
        self.assertEqual(add_extblock(layout), 1)
        self.assertEqual(extblock_box(layout, "rppd_A"), db.Box(-430, -10610, 430, 10610))

    def test_other_cells_get_none(self):
        layout = layout_with([("rppd_A", [(5, 0, (0, 0, 500, 2000))]), ("rsil_B", [(5, 0, (0, 0, 500, 2000))])])
        self.assertEqual(add_extblock(layout), 1)
        self.assertTrue(extblock_box(layout, "rsil_B").empty())

    def test_rppd_without_poly_fails(self):
        layout = layout_with([("rppd_A", [(8, 0, (0, 0, 500, 500))])])
        with self.assertRaises(ValueError):
            add_extblock(layout)

    def test_gds_without_rppd_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.gds"
            layout_with([("rsil_B", [(5, 0, (0, 0, 500, 2000))])]).write(str(path))
            with self.assertRaises(SystemExit) as raised:
                main([str(path)])
            self.assertNotEqual(raised.exception.code, 0)

    def test_missing_gds_fails(self):
        with self.assertRaises(SystemExit) as raised:
            main(["/nonexistent/cell.gds"])
        self.assertNotEqual(raised.exception.code, 0)


if __name__ == "__main__":
    unittest.main()
