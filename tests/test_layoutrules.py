import os
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)

RULE_FIGURES = ("spacing_m1_wide", "spacing_m1_10um", "spacing_mx_wide", "spacing_mx_10um", "spacing_tm2_wide")

# N+ at x from -210 to -208 with its own tie, far from the shapes under test
BASE = [
    (ACTIV, (-210, 0, -208, 2)),
    (ACTIV, (-207, 0, -206, 2)), (PSD, (-207.2, -0.2, -205.8, 2.2)), (CONT, (-206.58, 0.92, -206.42, 1.08)),
    (METAL1, (-210, -3, -206, -2.84)),
]


def write_gds(path, shapes, name="lna_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 2)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 2.2)),
            (CONT, (x + 0.42, y + 0.92, x + 0.58, y + 1.08))]


def lines(layer, width, neighbour, run, gap):
    # a line of the given width above x = 0 and its neighbour across the gap, both run long
    return [(layer, (0, 100, run, 100 + width)), (layer, (0, 100 + width + gap, run, 100 + width + gap + neighbour))]


class RuleCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def run_rules(self, path, *options):
        return subprocess.run([sys.executable, "-m", "layoutrules", str(path), *options], cwd=ROOT,
                              env=dict(os.environ), capture_output=True, text=True)

    def measure(self, shapes, *options):
        path = self.folder / "case.gds"
        write_gds(path, BASE + shapes)
        result = self.run_rules(path, "--cell", "lna_core", *options)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return figures

    def assertFails(self, path, *options):
        result = self.run_rules(path, *options)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("layoutrules:", result.stderr)


class LatchupTest(RuleCase):
    def test_tie_within_limit(self):
        figures = self.measure([(ACTIV, (0, 0, 2, 2))] + tie(15, 0))
        self.assertAlmostEqual(figures["max_tie_distance_um"], 15.0, delta=0.02)
        self.assertEqual(figures["lub_violations"], 0)

    def test_tie_beyond_limit(self):
        figures = self.measure([(ACTIV, (0, 0, 2, 2))] + tie(25, 0))
        self.assertAlmostEqual(figures["max_tie_distance_um"], 25.0, delta=0.02)
        self.assertEqual(figures["lub_violations"], 1)

    def test_distance_is_euclidean(self):
        # farthest point (0, 0), nearest tie corner (13, 17): 21.40 um
        figures = self.measure([(ACTIV, (0, 0, 1, 1))] + tie(13, 17))
        self.assertAlmostEqual(figures["max_tie_distance_um"], 21.401, delta=0.02)
        self.assertEqual(figures["lub_violations"], 1)

    def test_long_area_measured_at_its_far_end(self):
        figures = self.measure([(ACTIV, (0, 0, 30, 1))] + tie(-3, 0))
        self.assertAlmostEqual(figures["max_tie_distance_um"], 32.0, delta=0.02)
        self.assertEqual(figures["lub_violations"], 1)

    def test_area_in_nwell_ignored(self):
        far = [(ACTIV, (100, 0, 102, 2))]
        figures = self.measure([(ACTIV, (0, 0, 2, 2))] + tie(5, 0) + far + [(NWELL, (99, -1, 103, 3))])
        self.assertAlmostEqual(figures["max_tie_distance_um"], 5.0, delta=0.02)
        self.assertEqual(figures["lub_violations"], 0)

        figures = self.measure([(ACTIV, (0, 0, 2, 2))] + tie(5, 0) + far)
        self.assertEqual(figures["lub_violations"], 1)

    def test_tie_in_nwell_or_without_contact_ignored(self):
        open_tie = [item for item in tie(3, 0) if item[0] != CONT]
        well_tie = tie(0, 3) + [(NWELL, (-1, 2, 2, 6))]
        figures = self.measure([(ACTIV, (0, 0, 2, 2))] + open_tie + well_tie + tie(25, 0))
        self.assertAlmostEqual(figures["max_tie_distance_um"], 25.0, delta=0.02)
        self.assertEqual(figures["lub_violations"], 1)

    def test_no_tie_fails(self):
        path = self.folder / "untied.gds"
        write_gds(path, [(ACTIV, (0, 0, 2, 2)), (METAL1, (0, 0, 2, 0.16))])
        self.assertFails(path)


class SpacingTest(RuleCase):
    CASES = (
        # figure, layer, width above, run above, least space, narrow neighbour
        ("spacing_m1_wide", METAL1, 0.3, 1.0, 0.22, 0.16),
        ("spacing_m1_10um", METAL1, 10.0, 10.0, 0.6, 1.0),
        ("spacing_mx_wide", METAL3, 0.39, 1.0, 0.24, 0.2),
        ("spacing_mx_wide", METAL5, 0.39, 1.0, 0.24, 0.2),
        ("spacing_mx_10um", METAL2, 10.0, 10.0, 0.6, 1.0),
        ("spacing_tm2_wide", TOPMETAL2, 5.0, 50.0, 5.0, 2.0),
    )

    def counts(self, shapes):
        figures = self.measure(shapes)
        return {name: figures[name] for name in RULE_FIGURES + ("spacing_violations",)}

    def expect(self, figure, count):
        counts = dict.fromkeys(RULE_FIGURES, 0)
        counts[figure] = count
        counts["spacing_violations"] = count
        return counts

    def test_each_rule(self):
        for figure, layer, width, run, space, neighbour in self.CASES:
            with self.subTest(figure=figure, layer=layer):
                wide, long = width + 0.01, run + 0.01
                self.assertEqual(self.counts(lines(layer, wide, neighbour, long, space - 0.01)), self.expect(figure, 1))
                self.assertEqual(self.counts(lines(layer, wide, neighbour, long, space)), self.expect(figure, 0))
                self.assertEqual(self.counts(lines(layer, width, neighbour, long, space - 0.01)), self.expect(figure, 0))
                self.assertEqual(self.counts(lines(layer, wide, neighbour, run, space - 0.01)), self.expect(figure, 0))

    def test_two_wide_lines_one_violation(self):
        self.assertEqual(self.counts(lines(METAL1, 0.5, 0.5, 5, 0.2)), self.expect("spacing_m1_wide", 1))

    def test_notch_of_one_shape(self):
        u_shape = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.7, 5, 1.2)), (METAL2, (4, 0, 5, 1.2))]
        self.assertEqual(self.counts(u_shape), self.expect("spacing_mx_wide", 1))

    def test_line_ends_under_the_run(self):
        # the ends face each other over 0.5 um only
        shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (5.1, 0, 10, 0.5))]
        self.assertEqual(self.counts(shapes), self.expect("spacing_m1_wide", 0))

    def test_corner_to_corner_not_run(self):
        shapes = [(METAL2, (0, 0, 5, 5)), (METAL2, (5.1, 5.1, 10, 10))]
        self.assertEqual(self.counts(shapes), self.expect("spacing_mx_wide", 0))

    def test_wide_line_ends_face_over_the_run(self):
        shapes = [(METAL2, (0, 0, 5, 5)), (METAL2, (5.1, 0, 10, 5))]
        self.assertEqual(self.counts(shapes), self.expect("spacing_mx_wide", 1))


class InputTest(RuleCase):
    def test_missing_gds(self):
        self.assertFails(self.folder / "absent.gds")

    def test_garbled_gds(self):
        path = self.folder / "garbled.gds"
        path.write_bytes(random.Random(7).randbytes(4096))
        self.assertFails(path)

    def test_truncated_gds(self):
        whole = self.folder / "whole.gds"
        write_gds(whole, BASE)
        path = self.folder / "truncated.gds"
        path.write_bytes(whole.read_bytes()[:200])
        self.assertFails(path)

    def test_empty_file(self):
        path = self.folder / "empty.gds"
        path.write_bytes(b"")
        self.assertFails(path)

    def test_cell_absent(self):
        path = self.folder / "other.gds"
        write_gds(path, BASE, name="lna_buffer")
        self.assertFails(path, "--cell", "lna_core")

    def test_empty_cell(self):
        path = self.folder / "blank.gds"
        write_gds(path, [])
        self.assertFails(path, "--cell", "lna_core")

    def test_layer_missing(self):
        for layer in (ACTIV, METAL1):
            with self.subTest(layer=layer):
                path = self.folder / "partial.gds"
                write_gds(path, [item for item in BASE if item[0] != layer])
                self.assertFails(path, "--cell", "lna_core")

    def test_netlist_names_the_cell(self):
        path = self.folder / "core.gds"
        write_gds(path, BASE)
        netlist = self.folder / "cells.spice"
        netlist.write_text(".subckt lna_core D G1 VDD VSS\n.ends\n")
        result = self.run_rules(path, "--cell", "lna_core", "--netlist", str(netlist))
        self.assertEqual(result.returncode, 0, result.stderr)

        netlist.write_text(".subckt lna_core_old D G1 VDD VSS\n.ends\n")
        self.assertFails(path, "--cell", "lna_core", "--netlist", str(netlist))
        self.assertFails(path, "--cell", "lna_core", "--netlist", str(self.folder / "absent.spice"))

    def test_base_passes(self):
        figures = self.measure([])
        self.assertEqual(figures["lub_violations"], 0)
        self.assertEqual(figures["spacing_violations"], 0)
        self.assertEqual(set(figures), {"max_tie_distance_um", "lub_violations", "spacing_violations", *RULE_FIGURES})


if __name__ == "__main__":
    unittest.main()
