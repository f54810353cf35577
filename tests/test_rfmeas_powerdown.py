import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import FigureCase, write_table  # noqa: E402

VDD = 1.2

# POWER-DOWN CURRENT

FALL, PD_END = 100.25e-9, 20e-6
FLOOR = 0.35e-6
TAIL = 0.22e-12  # C n Vt of the output node's charging, in coulombs


def powerdown_record(floor=FLOOR, tail=TAIL, creep=0.0, end=PD_END, fall=FALL, step=5e-9):
    time = np.concatenate((np.arange(0, 2e-6, 0.5e-9), np.arange(2e-6, end + step / 2, step)))
    en = np.where(time < fall, VDD, 0.0)
    after = np.clip(time - fall, 0, None)
    idd = np.where(time < fall, 6.7e-3, floor + tail / (after + 1e-9) + creep * after)
    return time, {"v(en)": en, "vdd#branch": -idd}


def tail_mean(start, stop, fall=FALL):
    return TAIL * math.log((stop - fall + 1e-9) / (start - fall + 1e-9)) / (stop - start)


class PowerDownTest(FigureCase):
    def write(self, time, columns):
        write_table(self.folder / "powerdown.dat", "time", time, columns)

    def test_floor_and_tail_over_the_last_window(self):
        self.write(*powerdown_record())
        expected = FLOOR + tail_mean(18e-6, 20e-6)
        self.assertAlmostEqual(self.measure("powerdown")["idd_pd_ua"], 1e6 * expected, delta=2e-4)

    def test_floor_alone(self):
        self.write(*powerdown_record(floor=9e-9, tail=0.0))
        self.assertAlmostEqual(self.measure("powerdown")["idd_pd_ua"], 0.009, delta=1e-6)

    def test_current_still_rising_fails(self):
        # 0.1 uA/us on 0.1 uA: the last window reads 11 % above the one before it.
        self.write(*powerdown_record(floor=0.1e-6, tail=0.0, creep=0.1e-6 / 1e-6))
        self.assertFails("powerdown")

    def test_en_that_never_falls_fails(self):
        time, columns = powerdown_record()
        columns["v(en)"] = np.full(len(time), VDD)
        self.write(time, columns)
        self.assertFails("powerdown")

    def test_en_that_falls_twice_fails(self):
        time, columns = powerdown_record()
        columns["v(en)"][(time > 1e-6) & (time < 1.2e-6)] = VDD
        self.write(time, columns)
        self.assertFails("powerdown")

    def test_record_too_short_fails(self):
        self.write(*powerdown_record(end=5e-6))
        self.assertFails("powerdown")

    def test_missing_supply_current_fails(self):
        time, columns = powerdown_record()
        del columns["vdd#branch"]
        self.write(time, columns)
        self.assertFails("powerdown")

    def test_garbled_record_fails(self):
        self.write(*powerdown_record())
        path = self.folder / "powerdown.dat"
        lines = path.read_text().splitlines()
        lines[-2] = lines[-2] + " 1.0"
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("powerdown")


# WAKE-UP

RISE, WAKE_END = 100.25e-9, 1700e-9
OPERATING = {"vb1": 0.543, "vb2": 0.72, "vbf": 0.49, "g1": 0.543, "g2": 0.72}
TAUS = {"vb1": 40e-9, "vb2": 30e-9, "vbf": 35e-9, "g1": 65e-9, "g2": 45e-9}


def wake_record(taus=TAUS, finals=None, cgb_bump=0.0, rise=RISE, end=WAKE_END, step=0.5e-9):
    time = np.arange(0, end + step / 2, step)
    after = np.clip(time - rise, 0, None)
    columns = {"v(en)": np.where(time < rise, 0.0, VDD)}
    for node, dc in OPERATING.items():
        final = (finals or {}).get(node, dc)
        columns[f"v(xdut.{node})"] = np.where(time < rise, 0.0, final * (1 - np.exp(-after / taus[node])))
    columns["v(xdut.cgb)"] = cgb_bump * np.exp(-((time - rise - 9.75e-9) / 3e-9) ** 2)
    return time, columns


class WakeUpTest(FigureCase):
    def write(self, time, columns, operating=OPERATING):
        write_table(self.folder / "wakeup.dat", "time", time, columns)
        write_table(self.folder / "wakeup_op.dat", "rail", np.array([VDD]),
                    {f"v(xdut.{node})": np.array([value]) for node, value in operating.items()})

    def test_first_order_wake_of_each_node(self):
        self.write(*wake_record(cgb_bump=0.03))
        figures = self.measure("wakeup")
        for node, tau in TAUS.items():
            with self.subTest(node=node):
                self.assertAlmostEqual(figures[f"{node}_wake_ns"], 1e9 * tau * math.log(100), delta=0.3)
        self.assertAlmostEqual(figures["cgb_peak_mv"], 30, delta=0.1)

    def test_node_that_settles_away_from_its_operating_point_gives_the_whole_record(self):
        self.write(*wake_record(finals={"g1": 0.53}))
        figures = self.measure("wakeup")
        self.assertAlmostEqual(figures["g1_wake_ns"], 1e9 * (WAKE_END - RISE), delta=0.3)
        self.assertLess(figures["vb1_wake_ns"], 200)

    def test_twin_that_turns_on_is_seen(self):
        self.write(*wake_record(cgb_bump=1.1))
        self.assertAlmostEqual(self.measure("wakeup")["cgb_peak_mv"], 1100, delta=1)

    def test_missing_operating_point_fails(self):
        self.write(*wake_record())
        (self.folder / "wakeup_op.dat").unlink()
        self.assertFails("wakeup")

    def test_node_off_at_the_operating_point_fails(self):
        self.write(*wake_record(), operating=dict(OPERATING, vb2=0.0))
        self.assertFails("wakeup")

    def test_en_that_never_rises_fails(self):
        time, columns = wake_record()
        columns["v(en)"] = np.zeros(len(time))
        self.write(time, columns)
        self.assertFails("wakeup")

    def test_record_too_short_fails(self):
        self.write(*wake_record(end=1200e-9))
        self.assertFails("wakeup")

    def test_missing_node_fails(self):
        time, columns = wake_record()
        del columns["v(xdut.g2)"]
        self.write(time, columns)
        self.assertFails("wakeup")

    def test_garbled_record_fails(self):
        self.write(*wake_record())
        path = self.folder / "wakeup.dat"
        lines = path.read_text().splitlines()
        lines[700] = lines[700].replace("e-01", "e-0q", 1)
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("wakeup")


if __name__ == "__main__":
    unittest.main()
