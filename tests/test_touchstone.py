import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from rfmeas.reader import DataError  # noqa: E402
from rfmeas.touchstone import BOARD_NAMES, write  # noqa: E402

BOARD = {
    "vdd_wire_l": 0.5e-9, "vdd_wire_r": 0.1, "vss_wire_l": 0.25e-9, "vss_wire_r": 0.1,
    "gndrf_wire_l": 0.25e-9, "gndrf_wire_r": 0.1, "gate_coil_l": 7.7e-9, "gate_coil_r": 3.87044,
    "input_pad_c": 150e-15, "output_pad_c": 150e-15,
}
CORNER = ("--corner", "ss_hot", "--process", "ss", "--vdd", "1.08", "--temp", "85")


def read_touchstone(path):
    header, options, rows = [], [], []
    for line in path.read_text().splitlines():
        if line.startswith("!"):
            if options or rows:
                raise AssertionError("a comment after the option line")
            header.append(line[1:].strip())
        elif line.startswith("#"):
            options.append(line)
        elif line.strip():
            rows.append([float(field) for field in line.split()])
    data = np.array(rows)
    frequency = data[:, 0]
    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    return header, options, frequency, {name: pairs[:, index] for index, name in enumerate(("s11", "s21", "s12", "s22"))}


class WriterCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.out = self.folder / "lna.s2p"

    def simulate(self, deck, loss=None, order=None):
        text = (CASES / deck).read_text()
        if loss is not None:
            text = re.sub(r"^\.param loss=.*$", f".param loss={loss}", text, count=1, flags=re.M)
        if order is not None:
            text = re.sub(r"^wrdata sp\.dat .*$", "wrdata sp.dat " + " ".join(order), text, count=1, flags=re.M)
        (self.folder / deck).write_text(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def write_board(self, values=BOARD, extra=""):
        text = "".join(f"{name} {value:g}\n" for name, value in values.items()) + extra
        (self.folder / "board.txt").write_text(text)

    def run_writer(self, *options, corner=CORNER):
        env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        return subprocess.run([sys.executable, "-m", "rfmeas.touchstone", "--dir", str(self.folder),
                               "--commit", "abc1234", *corner, *options],
                              cwd=ROOT, env=env, capture_output=True, text=True)

    def convert(self, mode="hg"):
        result = self.run_writer("--mode", mode)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return figures, read_touchstone(self.out)

    def assert_fails(self, *options, corner=CORNER):
        result = self.run_writer("--mode", "hg", *options, corner=corner)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("rfmeas.touchstone", result.stderr)
        self.assertFalse(self.out.exists())
        return result.stderr


class AttenuatorTest(WriterCase):
    def test_matched_pads(self):
        for loss in (2, 4):
            with self.subTest(loss=loss):
                self.simulate("atten_sp.sp", loss=loss)
                self.write_board()
                figures, (header, options, frequency, s) = self.convert()
                self.assertEqual(options, ["# HZ S RI R 50"])
                self.assertEqual(len(frequency), 51)
                self.assertAlmostEqual(frequency[0], 1e9)
                self.assertAlmostEqual(frequency[-1], 6e9)
                self.assertTrue(np.all(np.diff(frequency) > 0))
                for name in ("s21", "s12"):
                    np.testing.assert_allclose(s[name], 1 / math.sqrt(loss), atol=1e-6)
                for name in ("s11", "s22"):
                    np.testing.assert_allclose(s[name], 0, atol=1e-6)
                self.assertEqual(figures["points"], 51)
                self.assertAlmostEqual(figures["s21_peak_db"], -10 * math.log10(loss), delta=1e-4)

    def test_header(self):
        self.simulate("atten_sp.sp", loss=2)
        self.write_board()
        _, (header, _, _, _) = self.convert(mode="step")
        self.assertIn("Mode: gain step (EN high, STEP high, MODE high)", header)
        self.assertIn("Corner: ss_hot, process ss, VDD 1.08 V, 85 C", header)
        self.assertIn("Bond wire on VDD: 0.5 nH in series with 0.1 ohm", header)
        self.assertIn("Bond wire on VSS: 0.25 nH in series with 0.1 ohm", header)
        self.assertIn("Bond wire on GNDRF: 0.25 nH in series with 0.1 ohm", header)
        self.assertIn("Gate coil, off chip, from port 1 to RFIN: 7.7 nH in series with 3.87 ohm", header)
        self.assertIn("Pad estimate on RFOUT: 150 fF to ground", header)
        self.assertIn("Commit: abc1234", header)


class PortOrderTest(WriterCase):
    def test_unilateral(self):
        # Forward gain only, and unequal reflections, so any swap of ports or of columns shows
        for order in (("s_1_1", "s_2_1", "s_1_2", "s_2_2"), ("s_2_2", "s_1_2", "s_2_1", "s_1_1")):
            with self.subTest(order=order):
                self.simulate("unilateral_sp.sp", order=order)
                self.write_board()
                figures, (_, _, _, s) = self.convert()
                np.testing.assert_allclose(s["s11"], 1 / 3, atol=1e-6)
                np.testing.assert_allclose(s["s21"], -2, atol=1e-6)
                np.testing.assert_allclose(s["s12"], 0, atol=1e-9)
                np.testing.assert_allclose(s["s22"], -1 / 3, atol=1e-6)
                self.assertAlmostEqual(figures["s21_peak_db"], 20 * math.log10(2), delta=1e-4)

    def test_missing_column(self):
        self.simulate("unilateral_sp.sp", order=("s_1_1", "s_2_1", "s_2_2"))
        self.write_board()
        self.assertIn("no column s_1_2", self.assert_fails())


class InputTest(WriterCase):
    def setUp(self):
        super().setUp()
        self.simulate("atten_sp.sp", loss=2)
        self.write_board()

    def test_missing_sweep(self):
        (self.folder / "sp.dat").unlink()
        self.assert_fails()

    def test_garbled_sweep(self):
        path = self.folder / "sp.dat"
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        self.assertIn("cannot read", self.assert_fails())

    def test_descending_sweep(self):
        path = self.folder / "sp.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
        self.assertIn("does not rise", self.assert_fails())

    def test_missing_board(self):
        (self.folder / "board.txt").unlink()
        self.assert_fails()

    def test_garbled_board(self):
        self.write_board(extra="vss_wire_x 1\n")
        self.assertIn("cannot read", self.assert_fails())

    def test_unreadable_board_value(self):
        (self.folder / "board.txt").write_text(
            "".join(f"{name} {'x1e-9' if name == 'vdd_wire_l' else BOARD[name]}\n" for name in BOARD_NAMES))
        self.assertIn("vdd_wire_l", self.assert_fails())

    def test_incomplete_board(self):
        self.write_board({name: value for name, value in BOARD.items() if name != "gndrf_wire_l"})
        self.assertIn("no gndrf_wire_l", self.assert_fails())

    def test_no_corner(self):
        self.assertIn("no corner", self.assert_fails(corner=()))


class WriteTest(unittest.TestCase):
    def test_rejects_descending_frequency(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "x.s2p"
            sweep = [np.zeros(3)] * 4
            with self.assertRaises(DataError):
                write(path, [3e9, 2e9, 1e9], sweep, [])
            with self.assertRaises(DataError):
                write(path, [1e9, 2e9, 3e9], sweep[:3], [])
            self.assertFalse(path.exists())


if __name__ == "__main__":
    unittest.main()
