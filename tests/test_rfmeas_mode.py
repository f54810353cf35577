import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import FigureCase, write_table  # noqa: E402

FALL, RISE, END = 50e-9, 850e-9, 1650e-9
IDD_HG, IDD_LP = 7.2e-3, 5.8e-3
VDD = 1.2


def mode_record(kick_lp=-1.5e-3, tau_lp=60e-9, kick_hg=1.9e-3, tau_hg=50e-9, drift=0.0, ring=0.0, step=0.1e-9):
    time = np.arange(0, END + step / 2, step)
    mode = np.interp(time, [0, FALL - 50e-12, FALL + 50e-12, RISE - 50e-12, RISE + 50e-12, END],
                     [VDD, VDD, 0, 0, VDD, VDD])
    low = (time > FALL) & (time <= RISE)
    high = time > RISE
    idd = np.full(len(time), IDD_HG)
    idd[low] = IDD_LP + kick_lp * np.exp(-(time[low] - FALL) / tau_lp) + drift * (time[low] - FALL)
    idd[low] += ring * np.sin(2 * np.pi * 20e6 * (time[low] - FALL))
    idd[high] = IDD_HG + kick_hg * np.exp(-(time[high] - RISE) / tau_hg)
    vb2 = np.where(low, 1e-4, 0.72)
    cg2 = np.where(low, -2e-4, VDD)
    return time, {"v(mode)": mode, "v(vb2)": vb2, "v(cg2)": cg2, "vdd#branch": -idd}


def settle(kick, tau, final):
    return tau * math.log(abs(kick) / (0.02 * final))


class ModeChangeTest(FigureCase):
    def write(self, time, columns):
        write_table(self.folder / "mode.dat", "time", time, columns)

    def test_known_currents_bias_and_settling(self):
        self.write(*mode_record())
        figures = self.measure("mode")
        self.assertAlmostEqual(figures["idd_hg_ma"], 7.2, places=4)
        self.assertAlmostEqual(figures["idd_lp_ma"], 5.8, places=4)
        self.assertAlmostEqual(figures["idd_drop_ma"], 1.4, places=4)
        self.assertAlmostEqual(figures["vb2_lp_mv"], 0.1, places=4)
        self.assertAlmostEqual(figures["cg2_lp_mv"], -0.2, places=4)
        self.assertAlmostEqual(figures["settle_fall_ns"], 1e9 * settle(-1.5e-3, 60e-9, IDD_LP), delta=0.2)
        self.assertAlmostEqual(figures["settle_rise_ns"], 1e9 * settle(1.9e-3, 50e-9, IDD_HG), delta=0.2)

    def test_kick_inside_the_band_settles_at_once(self):
        self.write(*mode_record(kick_lp=0.5e-4, kick_hg=-0.5e-4))
        figures = self.measure("mode")
        self.assertLess(figures["settle_fall_ns"], 0.2)
        self.assertLess(figures["settle_rise_ns"], 0.2)

    def test_drifting_current_gives_the_whole_interval(self):
        # 5 uA/ns leaves the band around the final mean before the record ends.
        self.write(*mode_record(drift=5e-3 / 1e-6))
        self.assertAlmostEqual(self.measure("mode")["settle_fall_ns"], 1e9 * (RISE - FALL), delta=0.2)

    def test_ringing_that_never_decays_fails_the_row(self):
        self.write(*mode_record(ring=0.5e-3))
        figures = self.measure("mode")
        self.assertGreater(figures["settle_fall_ns"], 1e9 * (RISE - FALL) - 25)
        self.assertAlmostEqual(figures["idd_lp_ma"], 5.8, places=3)

    def test_mode_that_never_changes_fails(self):
        time, columns = mode_record()
        columns["v(mode)"] = np.full(len(time), VDD)
        self.write(time, columns)
        self.assertFails("mode")

    def test_mode_edges_in_wrong_order_fail(self):
        time, columns = mode_record()
        columns["v(mode)"] = VDD - columns["v(mode)"]
        self.write(time, columns)
        self.assertFails("mode")

    def test_missing_supply_current_fails(self):
        time, columns = mode_record()
        del columns["vdd#branch"]
        self.write(time, columns)
        self.assertFails("mode")

    def test_garbled_record_fails(self):
        self.write(*mode_record(step=1e-9))
        path = self.folder / "mode.dat"
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-03", "e-0x", 1)
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("mode")

    def test_record_cut_after_the_rise_fails(self):
        time, columns = mode_record()
        keep = time < RISE + 150e-9
        self.write(time[keep], {name: values[keep] for name, values in columns.items()})
        self.assertFails("mode")


if __name__ == "__main__":
    unittest.main()
