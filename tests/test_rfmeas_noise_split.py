import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import FigureCase  # noqa: E402

BOLTZMANN = 1.380649e-23

# Output noise densities in V/sqrt(Hz), each device's total first and then its parts
DEVICES = {
    "n.xdut.xcore.xpair.xm1_1.nsg13_lv_nmos": 4e-10,
    "n.xdut.xrb1_10.nr1": 2e-10,
    "n.xdut.xcore.xbias.xpa1.nsg13_lv_pmos": 1e-10,
    "r.xin.xlg.r1": 2e-10,
}
PARTS = {
    "n.xdut.xcore.xpair.xm1_1.nsg13_lv_nmos": ["_idid", "_igig", "_flicker"],
    "n.xdut.xrb1_10.nr1": ["_body thermal noise", "_end 1 resistance thermal noise"],
    "n.xdut.xcore.xbias.xpa1.nsg13_lv_pmos": ["_idid"],
    "r.xin.xlg.r1": ["_thermal", "_1overf"],
}
WHOLE = sum(value ** 2 for value in DEVICES.values())
GAIN = 4.0


class NoiseSplitTest(FigureCase):
    def write(self, devices=DEVICES, output=None, extra=""):
        output = math.sqrt(WHOLE) if output is None else output
        lines = ["frequency = 2.4000000000e+09",
                 f"inoise_spectrum = {output / GAIN:.10e}",
                 f"onoise_spectrum = {output:.10e}"]
        for name, value in devices.items():
            lines.append(f"onoise_{name} = {value:.10e}")
            # Parts carry a share of the total, so that summing them as devices would be caught
            for part in PARTS.get(name, ["_idid"]):
                lines.append(f"onoise_{name}{part} = {value / 2:.10e}")
        (self.folder / "contrib.txt").write_text("\n".join(lines) + "\n" + extra)

    def test_known_shares(self):
        self.write()
        figures = self.measure("noise_split")
        self.assertAlmostEqual(figures["pair_share_pct"], 100 * 16 / 25, places=3)
        self.assertAlmostEqual(figures["gate_bias_share_pct"], 100 * 4 / 25, places=3)
        self.assertAlmostEqual(figures["bias_generator_share_pct"], 100 * 1 / 25, places=3)
        self.assertAlmostEqual(figures["gate_coil_share_pct"], 100 * 4 / 25, places=3)
        self.assertAlmostEqual(figures["bias_share_pct"], 100 * 5 / 25, places=3)

    def test_noise_figure_with_and_without_bias(self):
        self.write()
        figures = self.measure("noise_split")
        added = WHOLE / GAIN ** 2 / (4 * BOLTZMANN * 290 * 50)
        self.assertAlmostEqual(figures["nf_db"], 10 * math.log10(1 + added), places=4)
        self.assertAlmostEqual(figures["nf_without_bias_db"], 10 * math.log10(1 + added * 0.8), places=4)

    def test_extracted_core_devices_grouped_apart(self):
        devices = {"n.xdut.xcore.x17.nsg13_lv_nmos" if name.startswith("n.xdut.xcore.xpair") else name: value
                   for name, value in DEVICES.items()}
        self.write(devices=devices)
        figures = self.measure("noise_split")
        self.assertAlmostEqual(figures["core_extracted_share_pct"], 100 * 16 / 25, places=3)
        self.assertEqual(figures["pair_share_pct"], 0)
        self.assertEqual(figures["other_share_pct"], 0)

    def test_drain_resistor_and_supply_grouped(self):
        devices = {"n.xdut.xmpd.nsg13_lv_pmos": 3e-10, "n.xdut.xrd1.nr1": 2e-10, "n.xdut.xrd2.nr1": 2e-10,
                   "n.xdut.xld.r1": 1e-10, "n.xdut.xrdd.nr1": 1e-10, "r.xpower.xgndrf.r1": 1e-10}
        whole = sum(value ** 2 for value in devices.values())
        self.write(devices=devices, output=math.sqrt(whole))
        figures = self.measure("noise_split")
        self.assertAlmostEqual(figures["tank_share_pct"], 100 * 18 / 20, places=3)
        self.assertAlmostEqual(figures["supply_share_pct"], 100 * 2 / 20, places=3)
        self.assertEqual(figures["other_share_pct"], 0)

    def test_switches_grouped_apart(self):
        devices = {"n.xdut.xcore.xmode.xmp8.nsg13_lv_pmos": 1e-10, "n.xdut.xcore.xmode.xmp9.nsg13_lv_pmos": 1e-10,
                   "n.xdut.xcore.xmode.xmn10.nsg13_lv_nmos": 2e-10, "n.xdut.xcore.xpair.xmsh.nsg13_lv_nmos": 1e-10,
                   "n.xdut.xcore.xmode.xmp1a.nsg13_lv_pmos": 2e-10, "n.xdut.xcore.xpair.xm1_9.nsg13_lv_nmos": 3e-10}
        whole = sum(value ** 2 for value in devices.values())
        self.write(devices=devices, output=math.sqrt(whole))
        figures = self.measure("noise_split")
        self.assertAlmostEqual(figures["switches_share_pct"], 100 * 7 / 20, places=3)
        self.assertAlmostEqual(figures["bias_generator_share_pct"], 100 * 4 / 20, places=3)
        self.assertAlmostEqual(figures["pair_share_pct"], 100 * 9 / 20, places=3)
        self.assertAlmostEqual(figures["bias_share_pct"], 100 * 11 / 20, places=3)

    def test_input_shunt_grouped(self):
        devices = {"n.xdut.xrsh.nr1": 1e-10, "n.xdut.xrshb.nr1": 2e-10, "n.xdut.xrb1_3.nr1": 4e-10}
        whole = sum(value ** 2 for value in devices.values())
        self.write(devices=devices, output=math.sqrt(whole))
        figures = self.measure("noise_split")
        self.assertAlmostEqual(figures["input_shunt_share_pct"], 100 * 5 / 21, places=3)
        self.assertAlmostEqual(figures["gate_bias_share_pct"], 100 * 16 / 21, places=3)
        self.assertEqual(figures["other_share_pct"], 0)

    def test_missing_source_fails(self):
        devices = dict(DEVICES)
        del devices["n.xdut.xrb1_10.nr1"]
        self.write(devices=devices, output=math.sqrt(WHOLE))
        self.assertFails("noise_split")

    def test_garbled_line_fails(self):
        self.write(extra="onoise_r.xdut.xrd = not-a-number\n")
        self.assertFails("noise_split")

    def test_missing_file_fails(self):
        self.assertFails("noise_split")


if __name__ == "__main__":
    unittest.main()
