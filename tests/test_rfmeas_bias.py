import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import FigureCase, write_table  # noqa: E402

STEP_TIME, END = 2500e-9, 4000e-9
DC = {"vb1": 0.55, "vb2": 0.72, "vbf": 0.49}
STEP = {"vb1": 8.6e-3, "vb2": 14.3e-3, "vbf": -11.2e-3}


def first_order(t, tau):
    return 1 - np.exp(-t / tau)


def second_order(t, zeta, omega):
    damped = omega * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))


def bias_record(responses=None, start_tau=60e-9, step_time=STEP_TIME, step=0.1e-9):
    time = np.arange(0, END + step / 2, step)
    control = np.interp(time, [0, step_time - 0.5e-9, step_time + 0.5e-9, END], [0, 0, 1, 1])
    columns = {}
    for node, dc in DC.items():
        response = (responses or {}).get(node, lambda t: first_order(t, 40e-9))
        after = np.clip(time - step_time, 0, None)
        columns[f"v(xdut.{node})"] = dc * first_order(time, start_tau) + STEP[node] * response(after) * (time > step_time)
    columns["v(vdd)"] = np.interp(time, [0, 200e-9, END], [0, 1.2, 1.2])
    columns["v(step)"] = control
    return time, columns


class BiasStepTest(FigureCase):
    def write(self, time, columns, operating=DC):
        write_table(self.folder / "bias.dat", "time", time, columns)
        write_table(self.folder / "bias_op.dat", "vdd", np.array([1.2]),
                    {f"v(xdut.{node})": np.array([value]) for node, value in operating.items()})

    def test_first_order_settling_and_start_up(self):
        self.write(*bias_record(start_tau=60e-9))
        figures = self.measure("bias")
        for node in DC:
            self.assertAlmostEqual(figures[f"{node}_step_mv"], 1e3 * STEP[node], delta=1e-3)
            self.assertAlmostEqual(figures[f"{node}_settle_ns"], 40 * math.log(100), delta=0.3)
            self.assertLess(figures[f"{node}_overshoot_pct"], 1e-6)
            self.assertLess(figures[f"{node}_start_error_pct"], 1e-6)
        self.assertAlmostEqual(figures["startup_ns"], 60 * math.log(100), delta=0.3)

    def test_overshoot_of_a_second_order_loop_in_both_directions(self):
        zeta = 0.4
        expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
        self.write(*bias_record({node: (lambda t: second_order(t, zeta, 2 * math.pi * 10e6)) for node in DC}))
        figures = self.measure("bias")
        for node in DC:
            self.assertAlmostEqual(figures[f"{node}_overshoot_pct"], expected, delta=0.01)

    def test_ringing_that_never_decays_gives_the_whole_interval(self):
        ringing = {"vb2": lambda t: first_order(t, 40e-9) + 0.2 * np.sin(2 * np.pi * 20e6 * t)}
        self.write(*bias_record(ringing))
        figures = self.measure("bias")
        self.assertGreater(figures["vb2_settle_ns"], 1e9 * (END - STEP_TIME) - 25)
        self.assertLess(figures["vb1_settle_ns"], 200)

    def test_bias_that_never_starts_fails_its_rows(self):
        operating = dict(DC, vbf=0.6)
        self.write(*bias_record(), operating=operating)
        figures = self.measure("bias")
        self.assertAlmostEqual(figures["startup_ns"], 1e9 * STEP_TIME, delta=0.5)
        self.assertAlmostEqual(figures["vbf_start_error_pct"], 100 * 0.11 / 0.6, delta=1e-3)

    def test_missing_operating_point_fails(self):
        self.write(*bias_record())
        (self.folder / "bias_op.dat").unlink()
        self.assertFails("bias")

    def test_missing_step_fails(self):
        time, columns = bias_record()
        columns["v(step)"] = np.zeros(len(time))
        self.write(time, columns)
        self.assertFails("bias")

    def test_step_too_late_fails(self):
        self.write(*bias_record(step_time=END - 50e-9))
        self.assertFails("bias")

    def test_missing_node_fails(self):
        time, columns = bias_record()
        del columns["v(xdut.vbf)"]
        self.write(time, columns)
        self.assertFails("bias")

    def test_garbled_record_fails(self):
        self.write(*bias_record(step=1e-9))
        path = self.folder / "bias.dat"
        lines = path.read_text().splitlines()
        lines[3000] = " ".join(lines[3000].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
        self.assertFails("bias")


if __name__ == "__main__":
    unittest.main()
