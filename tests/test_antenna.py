import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

GATE_AREA = 0.13 * 0.15
PAD_AREA = 0.23 * 0.26


def metal_ratio(wire):
    return (PAD_AREA + 0.16 * wire) / GATE_AREA


class AntennaCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def draw(self, *wires):
        path = self.folder / f"gate_{'_'.join(map(str, wires))}.gds"
        options = [option for wire in wires for option in ("--wire", str(wire))]
        result = subprocess.run([sys.executable, str(CASES / "antenna_gate.py"), str(path), *options],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        return path

    def check(self, gds, *options, cell="antenna_gate"):
        env = dict(os.environ)
        env.pop("SIGNOFF_DIR", None)
        result = subprocess.run([sys.executable, "-m", "antenna", str(gds), "--cell", cell,
                                 "--dir", str(self.folder / "run"), *options],
                                cwd=ROOT, env=env, capture_output=True, text=True)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return result.returncode, figures, result

    def measure(self, *wires):
        code, figures, result = self.check(self.draw(*wires))
        self.assertEqual(code, 0, result.stderr)
        return figures

    def assert_fails(self, gds, *options, cell="antenna_gate"):
        code, figures, result = self.check(gds, *options, cell=cell)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("antenna:", result.stderr)
        return result.stderr


class RatioTest(AntennaCase):
    def test_long_wire_flagged(self):
        figures = self.measure(200)
        self.assertGreaterEqual(figures["violations"], 1)
        self.assertGreaterEqual(figures["ant_b"], 1)
        self.assertEqual(figures["unprotected_gates"], 1)
        self.assertAlmostEqual(figures["max_metal_ratio"], metal_ratio(200), delta=0.5)

    def test_short_wire_clean(self):
        # 167 against the limit of 200
        figures = self.measure(20)
        self.assertEqual(figures["violations"], 0)
        self.assertAlmostEqual(figures["max_metal_ratio"], metal_ratio(20), delta=0.5)
        self.assertEqual(figures["max_via_ratio"], 0)

    def test_just_over_the_limit(self):
        # 208 against 200
        figures = self.measure(25)
        self.assertGreaterEqual(figures["ant_b"], 1)
        self.assertEqual(figures["violations"], figures["ant_b"])
        self.assertAlmostEqual(figures["max_metal_ratio"], metal_ratio(25), delta=0.5)

    def test_worst_of_two_gates(self):
        for wires in ((20, 5), (5, 20)):
            with self.subTest(wires=wires):
                figures = self.measure(*wires)
                self.assertEqual(figures["violations"], 0)
                self.assertEqual(figures["unprotected_gates"], 2)
                self.assertAlmostEqual(figures["max_metal_ratio"], metal_ratio(20), delta=0.5)


class FailureTest(AntennaCase):
    def test_missing_gds(self):
        self.assertIn("no such file", self.assert_fails(self.folder / "absent.gds"))

    def test_missing_cell(self):
        self.assertIn("no cell", self.assert_fails(self.draw(1), cell="lna_core"))

    def test_silent_deck(self):
        stderr = self.assert_fails(self.draw(1), "--deck", str(CASES / "antenna_silent.drc"))
        self.assertIn("no report", stderr)

    def test_garbled_report(self):
        stderr = self.assert_fails(self.draw(1), "--deck", str(CASES / "antenna_garbled.drc"))
        self.assertIn("unreadable", stderr)

    def test_partial_report(self):
        stderr = self.assert_fails(self.draw(1), "--deck", str(CASES / "antenna_partial.drc"))
        self.assertIn("no category for Ant.b", stderr)

    def test_empty_report(self):
        # Every rule's category and no item, in the survey too
        stderr = self.assert_fails(self.draw(1), "--deck", str(CASES / "antenna_empty.drc"))
        self.assertIn("listed no gate", stderr)

    def test_missing_deck(self):
        self.assert_fails(self.draw(1), "--deck", str(self.folder / "absent.drc"))

    def test_netlist_without_cell(self):
        netlist = self.folder / "other.spice"
        netlist.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
        self.assert_fails(self.draw(1), "--netlist", str(netlist))

    def test_netlist_with_cell(self):
        netlist = self.folder / "cell.spice"
        netlist.write_text(".subckt antenna_gate A B\nR1 A B 1k\n.ends\n")
        code, figures, result = self.check(self.draw(1), "--netlist", str(netlist))
        self.assertEqual(code, 0, result.stderr)
        self.assertEqual(figures["violations"], 0)


if __name__ == "__main__":
    unittest.main()
