import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import (TWO_PI, FigureCase, emf_for, sweep_with_events, tone,  # noqa: E402
                         uneven_times, write_table)

# S-PARAMETERS IN HIGH GAIN AND IN THE STEP

HIGH_S21 = 5.0  # 13.98 dB
STEP_S21 = 0.5  # -6.02 dB, a step of 20 dB


def high_gain_sweep(frequency):
    turn = np.exp(1j * TWO_PI * frequency * 0.3e-9)
    flat = np.ones(len(frequency))
    # S11 of -3 dB, worse than the step's own, so that a figure read from the wrong file shows
    return {"s_1_1": 10 ** (-3 / 20) * turn, "s_2_1": HIGH_S21 * turn,
            "s_1_2": 0.01 * flat * turn, "s_2_2": 0.1 * flat * turn}


def step_sweep(order):
    frequency, columns = sweep_with_events(order)
    s21 = columns["s_2_1"].copy()
    plain = abs(abs(s21) - 3.0) < 1e-9
    s21[plain] *= STEP_S21 / 3.0
    # Within the band the step narrows to 16 dB at one point and 17 dB at another
    for f, step_db in zip((2.45e9, 2.50e9), (16, 17)[::order]):
        index = int(np.argmin(abs(frequency - f)))
        s21[index] *= 10 ** ((20 * math.log10(HIGH_S21 / STEP_S21) - step_db) / 20)
    # Outside it, a narrower step that must not count
    s21[int(np.argmin(abs(frequency - 2.3e9)))] *= 10 ** (10 / 20)
    columns["s_2_1"] = s21
    return frequency, columns


class GainStepTest(FigureCase):
    def write(self, order=1, swap=False):
        frequency, step = step_sweep(order)
        high = high_gain_sweep(frequency)
        if swap:
            high, step = step, high
        write_table(self.folder / "sp_hg.dat", "frequency", frequency, high)
        write_table(self.folder / "sp_step.dat", "frequency", frequency, step)
        return frequency

    def test_least_step_in_band_in_both_orders(self):
        for order in (1, -1):
            with self.subTest(order=order):
                self.write(order)
                figures = self.measure("sp_step")
                self.assertAlmostEqual(figures["gain_step_db"], 16, places=4)
                self.assertAlmostEqual(figures["s21_hg_db"], 20 * math.log10(HIGH_S21), places=4)
                self.assertAlmostEqual(figures["s21_db"], 20 * math.log10(STEP_S21), places=4)

    def test_step_figures_from_the_step_sweep(self):
        self.write()
        figures = self.measure("sp_step")
        self.assertAlmostEqual(figures["s11_max_db"], -6, places=4)
        self.assertAlmostEqual(figures["k_min"], 1.25, places=4)
        self.assertAlmostEqual(figures["delta_max"], 0.8099, places=4)

    def test_swapped_files_give_a_negative_step(self):
        self.write(swap=True)
        self.assertLess(self.measure("sp_step")["gain_step_db"], -15)

    def test_missing_high_gain_sweep_fails(self):
        self.write()
        (self.folder / "sp_hg.dat").unlink()
        self.assertFails("sp_step")

    def test_missing_step_sweep_fails(self):
        self.write()
        (self.folder / "sp_step.dat").unlink()
        self.assertFails("sp_step")

    def test_sweeps_on_different_grids_fail(self):
        frequency = self.write()
        write_table(self.folder / "sp_hg.dat", "frequency", frequency * 1.001, high_gain_sweep(frequency))
        self.assertFails("sp_step")

    def test_garbled_number_fails(self):
        self.write()
        lines = (self.folder / "sp_step.dat").read_text().splitlines()
        lines[30] = lines[30].replace("e", "x", 1)
        (self.folder / "sp_step.dat").write_text("\n".join(lines) + "\n")
        self.assertFails("sp_step")


# COMPRESSION

FREQ = 2.44e9
BIAS = 2.0e-3


def write_run(path, pin_dbm, gain_db, m1_peak, m1_mean, times, shunt_peak=0.4e-3):
    amplitude = emf_for(pin_dbm)
    source = tone(amplitude, FREQ, times)
    output = 0.02 + tone(10 ** (gain_db / 20) * amplitude / 2, FREQ, times, 2.0) + tone(1e-3, 2 * FREQ, times)
    # The shunt's current lies in phase with M1's, so that adding it in place of taking it away shows
    shunt = tone(shunt_peak, FREQ, times, 0.5)
    m1 = m1_mean + tone(m1_peak, FREQ, times, 0.5) + tone(0.3 * m1_peak, 2 * FREQ, times)
    write_table(path, "time", times, {"v(src)": source, "v(out)": output, "i_source": m1 + shunt, "i_shunt": shunt})


class CompressionTest(FigureCase):
    @classmethod
    def setUpClass(cls):
        cls.times = uneven_times(40e-9, seed=7, carrier=FREQ)

    def write(self, large_gain_db=-4.5, small_gain_db=-4.0, large_pin=-12.0, small_pin=-32.0):
        write_run(self.folder / "large.dat", large_pin, large_gain_db, 2.5e-3, 1.2 * BIAS, self.times)
        write_run(self.folder / "small.dat", small_pin, small_gain_db, 0.25e-3, BIAS, self.times, 0.04e-3)

    def test_known_drop_and_current(self):
        self.write()
        figures = self.measure("compression")
        self.assertAlmostEqual(figures["pin_dbm"], -12, delta=0.01)
        self.assertAlmostEqual(figures["gain_small_db"], -4.0, delta=0.01)
        self.assertAlmostEqual(figures["gain_large_db"], -4.5, delta=0.01)
        self.assertAlmostEqual(figures["gain_drop_db"], 0.5, delta=0.01)
        self.assertAlmostEqual(figures["m1_bias_ma"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["m1_peak_over_bias"], 1.25, delta=0.01)
        self.assertAlmostEqual(figures["m1_mean_rise_pct"], 20, delta=0.5)

    def test_expansion_reads_negative(self):
        self.write(large_gain_db=-3.7)
        self.assertAlmostEqual(self.measure("compression")["gain_drop_db"], -0.3, delta=0.01)

    def test_levels_too_close_fail(self):
        self.write(small_pin=-15.0)
        self.assertFails("compression")

    def test_missing_run_fails(self):
        self.write()
        (self.folder / "small.dat").unlink()
        self.assertFails("compression")

    def test_missing_current_fails(self):
        write_table(self.folder / "large.dat", "time", self.times,
                    {"v(src)": tone(0.1, FREQ, self.times), "v(out)": tone(0.05, FREQ, self.times)})
        write_run(self.folder / "small.dat", -32, -4.0, 0.25e-3, BIAS, self.times)
        self.assertFails("compression")

    def test_record_ending_early_fails(self):
        times = uneven_times(35e-9, seed=8, carrier=FREQ)
        write_run(self.folder / "large.dat", -12, -4.5, 2.5e-3, BIAS, times)
        write_run(self.folder / "small.dat", -32, -4.0, 0.25e-3, BIAS, times)
        self.assertFails("compression")

    def test_no_bias_current_fails(self):
        write_run(self.folder / "large.dat", -12, -4.5, 2.5e-3, BIAS, self.times)
        write_run(self.folder / "small.dat", -32, -4.0, 0.25e-3, 0.0, self.times)
        self.assertFails("compression")


if __name__ == "__main__":
    unittest.main()
