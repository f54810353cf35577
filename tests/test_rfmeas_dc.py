import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import FigureCase, write_table  # noqa: E402

CURRENTS = {"i_m1": 2.1e-3, "i_m1r": 1.0e-4, "i_m2": 1.44e-3, "i_m2r": 8.0e-5, "i_m6": 3.0e-3, "i_m6r": 1.25e-4}
DEVICES = ("m1", "m2", "m3", "m4", "m5", "m6")


LOW_POWER = {"i_m1": 2.05e-3, "i_m1r": 1.0e-4, "i_m2": 1.0e-9}


class OperatingPointTest(FigureCase):
    def write(self, currents=CURRENTS, margins=None, drop=(), low_power=LOW_POWER):
        margins = margins or {device: 0.3 for device in DEVICES}
        columns = dict(currents)
        for device in DEVICES:
            columns[f"vds_{device}"] = 0.5
            columns[f"vdsat_{device}"] = 0.5 - margins[device]
        columns = {name: np.array([value]) for name, value in columns.items() if name not in drop}
        write_table(self.folder / "dc.dat", "v-sweep", np.array([0.0]), columns)
        if low_power is not None:
            columns = {name: np.array([value]) for name, value in low_power.items()}
            write_table(self.folder / "dc_lp.dat", "v-sweep", np.array([0.0]), columns)

    def test_ratios(self):
        self.write()
        figures = self.measure("dc")
        self.assertAlmostEqual(figures["ratio_m1"], 2.1e-3 / (20 * 1.0e-4), places=5)
        self.assertAlmostEqual(figures["ratio_m2"], 1.44e-3 / (20 * 8.0e-5), places=5)
        self.assertAlmostEqual(figures["ratio_m6"], 3.0e-3 / (34 * 1.25e-4), places=5)

    def test_least_headroom_in_both_orders(self):
        for low, high in (("m2", "m6"), ("m6", "m2")):
            with self.subTest(low=low):
                margins = {device: 0.3 for device in DEVICES}
                margins[low], margins[high] = 0.12, 0.25
                self.write(margins=margins)
                self.assertAlmostEqual(self.measure("dc")["headroom_mv"], 120, places=3)

    def test_negative_headroom_kept(self):
        margins = {device: 0.3 for device in DEVICES}
        margins["m5"] = -0.04
        self.write(margins=margins)
        self.assertAlmostEqual(self.measure("dc")["headroom_mv"], -40, places=3)

    def test_mode_shift(self):
        self.write()
        figures = self.measure("dc")
        self.assertAlmostEqual(figures["i_m1_hg_ma"], 2.1, places=6)
        self.assertAlmostEqual(figures["i_m1_lp_ma"], 2.05, places=6)
        self.assertAlmostEqual(figures["m1_mode_shift_pct"], 100 * (2.05 - 2.1) / 2.1, places=4)

    def test_mode_shift_sign_follows_the_modes(self):
        # A current that rises in low-power mode reads positive, and twice the change reads twice.
        for lp, expected in ((2.142e-3, 2.0), (2.184e-3, 4.0), (2.058e-3, -2.0)):
            with self.subTest(lp=lp):
                self.write(low_power=dict(LOW_POWER, i_m1=lp))
                self.assertAlmostEqual(self.measure("dc")["m1_mode_shift_pct"], expected, places=4)

    def test_missing_low_power_file_fails(self):
        self.write(low_power=None)
        self.assertFails("dc")

    def test_low_power_with_m2_on_fails(self):
        self.write(low_power=dict(LOW_POWER, i_m2=1.44e-3))
        self.assertFails("dc")

    def test_garbled_low_power_file_fails(self):
        self.write()
        (self.folder / "dc_lp.dat").write_text(" v-sweep i_m1 i_m1r i_m2\n 0 2.05e-3 abc 1e-9\n")
        self.assertFails("dc")

    def test_missing_replica_fails(self):
        self.write(drop=("i_m2r",))
        self.assertFails("dc")

    def test_dead_replica_fails(self):
        self.write(currents=dict(CURRENTS, i_m6r=0.0))
        self.assertFails("dc")

    def test_two_rows_fail(self):
        columns = {name: np.array([value, value]) for name, value in CURRENTS.items()}
        for device in DEVICES:
            columns[f"vds_{device}"] = np.array([0.5, 0.5])
            columns[f"vdsat_{device}"] = np.array([0.2, 0.2])
        write_table(self.folder / "dc.dat", "v-sweep", np.array([0.0, 1.0]), columns)
        self.assertFails("dc")


if __name__ == "__main__":
    unittest.main()
