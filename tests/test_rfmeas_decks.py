import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import run_rfmeas  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class DeckCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def simulate(self, deck, loss=None, temp=None):
        text = (CASES / deck).read_text()
        if loss is not None:
            text = re.sub(r"^\.param loss=.*$", f".param loss={loss}", text, count=1, flags=re.M)
        if temp is not None:
            text = re.sub(r"^\.temp .*$", f".temp {temp}", text, count=1, flags=re.M)
        (self.folder / deck).write_text(text)
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def measure(self, kind):
        code, figures, result = run_rfmeas(kind, self.folder)
        self.assertEqual(code, 0, result.stderr)
        return figures


class PadSParameterTest(DeckCase):
    def test_matched_pads(self):
        for loss in (2, 4):
            with self.subTest(loss=loss):
                self.simulate("atten_sp.sp", loss=loss)
                figures = self.measure("sp")
                self.assertAlmostEqual(figures["s21_db"], -10 * math.log10(loss), delta=1e-3)
                self.assertLess(figures["s11_max_db"], -60)
                self.assertAlmostEqual(figures["k_min"], (loss + 1 / loss) / 2, delta=1e-4)
                self.assertAlmostEqual(figures["delta_max"], 1 / loss, delta=1e-4)

    def test_series_resistor(self):
        # 50 ohm in series between the ports: S11 = 1/3, S21 = 2/3, delta = -1/3, K = 1.
        self.simulate("atten_series_sp.sp")
        figures = self.measure("sp")
        self.assertAlmostEqual(figures["s21_db"], 20 * math.log10(2 / 3), delta=1e-3)
        self.assertAlmostEqual(figures["s11_max_db"], 20 * math.log10(1 / 3), delta=1e-3)
        self.assertAlmostEqual(figures["k_min"], 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["delta_max"], 1 / 3, delta=1e-4)


class PadNoiseTest(DeckCase):
    def test_pad_noise_figure(self):
        for loss in (2, 4):
            for temp in (27, 85):
                with self.subTest(loss=loss, temp=temp):
                    self.simulate("atten_noise.sp", loss=loss, temp=temp)
                    expected = 10 * math.log10(1 + (loss - 1) * (temp + 273.15) / 290)
                    self.assertAlmostEqual(self.measure("noise")["nf_db"], expected, delta=2e-3)


if __name__ == "__main__":
    unittest.main()
