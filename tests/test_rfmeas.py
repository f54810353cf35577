import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeas import transient, twotone, waveform  # noqa: E402
from rfmeas.reader import DataError, read_table  # noqa: E402

RS = 50.0
TWO_PI = 2 * np.pi


def run_rfmeas(kind, folder, *options):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "rfmeas", kind, *options], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result


def write_table(path, scale_name, scale, columns):
    names = [scale_name]
    data = [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def uneven_times(stop, mean_step=10e-12, seed=1, carrier=2.45e9):
    # Steps shrink where the carrier bends, as ngspice's error control does.
    rng = np.random.default_rng(seed)
    times = [0.0]
    while times[-1] < stop:
        bend = abs(math.cos(TWO_PI * carrier * times[-1]))
        times.append(times[-1] + mean_step * (0.4 + 1.2 * bend) * rng.uniform(0.7, 1.3))
    times[-1] = stop
    return np.array(times)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def emf_for(dbm_available):
    return math.sqrt(8 * RS * 1e-3 * 10 ** (dbm_available / 10))


class FigureCase(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def measure(self, kind, *options):
        code, figures, result = run_rfmeas(kind, self.folder, *options)
        self.assertEqual(code, 0, result.stderr)
        return figures

    def assertFails(self, kind, *options):
        code, _, result = run_rfmeas(kind, self.folder, *options)
        self.assertNotEqual(code, 0)
        self.assertEqual(result.stdout, "")
        self.assertNotEqual(result.stderr, "")


# S-PARAMETERS

def sweep_with_events(order):
    frequency = np.arange(18, 123) * 50e6
    s11 = np.full(len(frequency), 0.1 + 0j)
    s22 = np.full(len(frequency), 0.1 + 0j)
    s21 = np.full(len(frequency), 3.0 + 0j)
    s12 = np.full(len(frequency), 0.01 + 0j)

    def at(f):
        return int(np.argmin(abs(frequency - f)))

    match = [10 ** (-6 / 20), 10 ** (-8 / 20), 10 ** (-10 / 20)]
    for f, value in zip((2.40e9, 2.45e9, 2.50e9), match[::order]):
        s11[at(f)] = value
    for f in (2.35e9, 2.55e9):
        s11[at(f)] = 10 ** (-1 / 20)

    # Output match and reverse gain in the band: worst -7 dB and -35 dB, with -9 and -38 dB beside
    for f, s22_db, s12_db in zip((2.40e9, 2.50e9), (-7, -9)[::order], (-35, -38)[::order]):
        s22[at(f)] = 10 ** (s22_db / 20)
        s12[at(f)] = 10 ** (s12_db / 20)
    for f in (2.30e9, 2.60e9):
        s22[at(f)] = 10 ** (-2 / 20)

    # K = (1 + p^2) / (2 p) and |delta| = p where S11 = S22 = 0 and p = |S12 S21|.
    k_low, k_next = (2.0e9, 5.0e9)[::order]
    for f, p in ((k_low, 0.5), (k_next, 0.4), (0.95e9, 0.9), (6.05e9, 0.9)):
        s11[at(f)] = s22[at(f)] = 0
        s21[at(f)], s12[at(f)] = 4.0, p / 4.0

    # |delta| = s^2 - 0.0001 here: 0.8099 and 0.6399, with K above 100.
    delta_high, delta_next = (3.0e9, 4.0e9)[::order]
    for f, s in ((delta_high, 0.9), (delta_next, 0.8)):
        s11[at(f)] = s22[at(f)] = s
        s21[at(f)], s12[at(f)] = 1.0, 1e-4

    turn = np.exp(1j * TWO_PI * frequency * 0.3e-9)
    return frequency, {"s_1_1": s11 * turn, "s_2_1": s21 * turn, "s_1_2": s12 * turn, "s_2_2": s22 * turn}


class SParameterTest(FigureCase):
    def test_band_extremes_in_both_orders(self):
        for order in (1, -1):
            with self.subTest(order=order):
                frequency, columns = sweep_with_events(order)
                write_table(self.folder / "sp.dat", "frequency", frequency, columns)
                figures = self.measure("sp")
                self.assertAlmostEqual(figures["s21_db"], 20 * math.log10(3), places=4)
                self.assertAlmostEqual(figures["s11_max_db"], -6, places=4)
                self.assertAlmostEqual(figures["k_min"], 1.25, places=4)
                self.assertAlmostEqual(figures["delta_max"], 0.8099, places=4)
                self.assertAlmostEqual(figures["s22_max_db"], -7, places=4)
                self.assertAlmostEqual(figures["s12_max_db"], -35, places=4)

    def test_band_options(self):
        frequency, columns = sweep_with_events(1)
        write_table(self.folder / "sp.dat", "frequency", frequency, columns)
        figures = self.measure("sp", "--match-band", "2.3e9:2.6e9", "--stability-band", "0.9e9:6.1e9")
        self.assertAlmostEqual(figures["s11_max_db"], -1, places=4)
        self.assertAlmostEqual(figures["k_min"], (1 + 0.81) / 1.8, places=4)
        self.assertAlmostEqual(figures["delta_max"], 0.9, places=4)

    def test_s21_interpolated_between_points(self):
        frequency = 0.98e9 + np.arange(80) * 70e6
        s21_db = 10 + (frequency - 2e9) / 1e9
        s21 = 10 ** (s21_db / 20) * np.exp(-1j * TWO_PI * frequency * 0.2e-9)
        columns = {"s_1_1": 0.1 + 0 * s21, "s_2_1": s21, "s_1_2": 0.01 + 0 * s21, "s_2_2": 0.1 + 0 * s21}
        write_table(self.folder / "sp.dat", "frequency", frequency, columns)
        self.assertAlmostEqual(self.measure("sp")["s21_db"], 10.4, places=4)

    def test_sweep_without_2g4_fails(self):
        frequency, columns = sweep_with_events(1)
        keep = frequency >= 3e9
        write_table(self.folder / "sp.dat", "frequency", frequency[keep],
                    {name: values[keep] for name, values in columns.items()})
        self.assertFails("sp", "--stability-band", "3e9:6e9")

    def test_missing_column_fails(self):
        frequency, columns = sweep_with_events(1)
        del columns["s_2_2"]
        write_table(self.folder / "sp.dat", "frequency", frequency, columns)
        self.assertFails("sp")

    def test_real_column_where_complex_expected_fails(self):
        frequency, columns = sweep_with_events(1)
        columns["s_2_1"] = abs(columns["s_2_1"])
        write_table(self.folder / "sp.dat", "frequency", frequency, columns)
        self.assertFails("sp")


# NOISE

class NoiseTest(FigureCase):
    def test_known_noise_figure(self):
        frequency = np.linspace(2e9, 3e9, 11)
        # 2 dB at 2.4 GHz, and far from it elsewhere.
        factor = np.where(abs(frequency - 2.4e9) < 1e6, 10 ** 0.2, 4.0)
        inoise = np.sqrt((factor - 1) * 4 * 1.380649e-23 * 290 * RS)
        write_table(self.folder / "noise.dat", "frequency", frequency, {"inoise_spectrum": inoise})
        self.assertAlmostEqual(self.measure("noise")["nf_db"], 2.0, places=4)
        self.assertAlmostEqual(self.measure("noise", "--freq", "2.5e9")["nf_db"], 10 * math.log10(4), places=4)

    def test_sweep_without_2g4_fails(self):
        frequency = np.linspace(2.5e9, 3e9, 6)
        write_table(self.folder / "noise.dat", "frequency", frequency, {"inoise_spectrum": 1e-9 + 0 * frequency})
        self.assertFails("noise")


# TWO TONES

F1, F2 = 2.44e9, 2.46e9
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1


def tone(amplitude, frequency, times, phase=0.0):
    return amplitude * np.cos(TWO_PI * frequency * times + phase)


class TwoToneTest(FigureCase):
    def write_sink(self, isink):
        write_table(self.folder / "sink.dat", "v(vdd)", np.array([1.2]), {"isink": np.array([isink])})

    def write_cubic_run(self, name, pin_dbm, a1, a2, a3, times):
        amplitude = emf_for(pin_dbm)
        source = tone(amplitude, F1, times) + tone(amplitude, F2, times, 0.7)
        output = 0.01 + a1 * source + a2 * source ** 2 + a3 * source ** 3
        write_table(self.folder / name, "time", times, {"v(src)": source, "v(out)": output})
        return source

    def test_cubic_nonlinearity(self):
        a1, a2, iip3_dbm = 5.0, 2.0, -8.0
        a3 = -4 / 3 * a1 / emf_for(iip3_dbm) ** 2
        times = uneven_times(60e-9)
        self.write_cubic_run("tone_a.dat", -40, a1, a2, a3, times)
        self.write_cubic_run("tone_b.dat", -45, a1, a2, a3, uneven_times(60e-9, seed=2))
        self.write_sink(4e-3)

        fine = np.linspace(5e-9, 55e-9, 2_000_001)
        source = tone(emf_for(-40), F1, fine) + tone(emf_for(-40), F2, fine, 0.7)
        envelope = np.max(abs(0.01 + a1 * source + a2 * source ** 2 + a3 * source ** 3))

        figures = self.measure("iip3")
        self.assertAlmostEqual(figures["iip3_dbm"], iip3_dbm, delta=0.05)
        self.assertAlmostEqual(figures["iip3_lower_dbm"], iip3_dbm, delta=0.05)
        self.assertAlmostEqual(figures["iip3_upper_dbm"], iip3_dbm, delta=0.05)
        self.assertAlmostEqual(figures["im3_slope"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["sink_margin"], 4e-3 * 50 / envelope, delta=0.005 * figures["sink_margin"])

    def write_sided_run(self, name, pin_dbm, lower_dbc, upper_dbc, worse, scale):
        # Tone 2 is 1 dB weaker at the source. The worse side's product falls with the cube of
        # the drive from run a to run b and the other side's with the square.
        times = uneven_times(60e-9, seed=3 if name == "tone_a.dat" else 4)
        a1, a2 = emf_for(pin_dbm), emf_for(pin_dbm - 1)
        gain = 4.0
        slopes = {"lower": 3 if worse == "lower" else 2, "upper": 3 if worse == "upper" else 2}
        b_lower = gain * a1 * 10 ** (-lower_dbc / 20) * scale ** (slopes["lower"] - 1)
        b_upper = gain * a2 * 10 ** (-upper_dbc / 20) * scale ** (slopes["upper"] - 1)
        source = tone(a1, F1, times) + tone(a2, F2, times, 0.4)
        output = (tone(gain * a1, F1, times, 0.2) + tone(gain * a2, F2, times, 0.9)
                  + tone(b_lower, LOWER, times, 0.3) + tone(b_upper, UPPER, times, 1.1))
        write_table(self.folder / name, "time", times, {"v(src)": source, "v(out)": output})

    def test_worse_side_picked_in_both_orders(self):
        cases = (
            ("upper", 50, 40, -15.0, -21.0),
            ("lower", 40, 50, -20.0, -16.0),
        )
        for worse, lower_dbc, upper_dbc, lower_iip3, upper_iip3 in cases:
            with self.subTest(worse=worse):
                self.write_sided_run("tone_a.dat", -40, lower_dbc, upper_dbc, worse, 1.0)
                self.write_sided_run("tone_b.dat", -45, lower_dbc, upper_dbc, worse, 10 ** (-5 / 20))
                self.write_sink(2e-3)
                figures = self.measure("iip3")
                self.assertAlmostEqual(figures["iip3_lower_dbm"], lower_iip3, delta=0.01)
                self.assertAlmostEqual(figures["iip3_upper_dbm"], upper_iip3, delta=0.01)
                self.assertAlmostEqual(figures["iip3_dbm"], min(lower_iip3, upper_iip3), delta=0.01)
                self.assertAlmostEqual(figures["im3_slope"], 3.0, delta=0.01)

    def test_noise_floor_of_uneven_samples(self):
        times = uneven_times(60e-9)
        source = tone(0.05, F1, times) + tone(0.05, F2, times, 0.7)
        output = 0.2 + source + 0.3 * source ** 2
        write_table(self.folder / "tone_a.dat", "time", times, {"v(src)": source, "v(out)": output})
        table = read_table(self.folder / "tone_a.dat")
        lower, fundamental, upper = waveform.tone_amplitudes(
            table.scale, table.column("v(out)"), (10e-9, 60e-9), [LOWER, F1, UPPER])
        self.assertAlmostEqual(fundamental, 0.05, delta=1e-4 * 0.05)
        self.assertLess(20 * math.log10(max(lower, upper) / fundamental), -100)

    def test_missing_sink_fails(self):
        times = uneven_times(60e-9)
        self.write_cubic_run("tone_a.dat", -40, 5.0, 0.0, -50.0, times)
        self.write_cubic_run("tone_b.dat", -45, 5.0, 0.0, -50.0, times)
        self.assertFails("iip3")

    def test_record_ending_early_fails(self):
        times = uneven_times(50e-9)
        self.write_cubic_run("tone_a.dat", -40, 5.0, 0.0, -50.0, times)
        self.write_cubic_run("tone_b.dat", -45, 5.0, 0.0, -50.0, times)
        self.write_sink(4e-3)
        self.assertFails("iip3")

    def test_window_of_partial_periods_fails(self):
        times = uneven_times(60e-9)
        self.write_cubic_run("tone_a.dat", -40, 5.0, 0.0, -50.0, times)
        self.write_cubic_run("tone_b.dat", -45, 5.0, 0.0, -50.0, times)
        self.write_sink(4e-3)
        self.assertFails("iip3", "--window", "10e-9:55e-9")

    def test_missing_second_level_fails(self):
        self.write_cubic_run("tone_a.dat", -40, 5.0, 0.0, -50.0, uneven_times(60e-9))
        self.write_sink(4e-3)
        self.assertFails("iip3")

    def test_sink_without_current_fails(self):
        times = uneven_times(60e-9)
        self.write_cubic_run("tone_a.dat", -40, 5.0, 0.0, -50.0, times)
        self.write_cubic_run("tone_b.dat", -45, 5.0, 0.0, -50.0, times)
        self.write_sink(-1e-9)
        self.assertFails("iip3")

    def test_single_level_in_both_orders(self):
        for worse, lower_dbc, upper_dbc, expected in (("upper", 50, 40, -21.0), ("lower", 40, 50, -20.0)):
            with self.subTest(worse=worse):
                self.write_sided_run("tone_a.dat", -40, lower_dbc, upper_dbc, worse, 1.0)
                _, sides, picked = twotone.single(self.folder)
                self.assertEqual(picked, worse)
                self.assertAlmostEqual(twotone.iip3(sides[picked]), expected, delta=0.01)

    def test_single_level_of_a_cubic(self):
        a1, iip3_dbm = 5.0, -8.0
        a3 = -4 / 3 * a1 / emf_for(iip3_dbm) ** 2
        self.write_cubic_run("tone_a.dat", -40, a1, 0.0, a3, uneven_times(60e-9))
        _, sides, picked = twotone.single(self.folder)
        self.assertAlmostEqual(twotone.iip3(sides[picked]), iip3_dbm, delta=0.05)
        with self.assertRaises(DataError):
            twotone.single(self.folder, "tone_b.dat")


# TRANSIENT

FREQ = 2.44e9
GAIN_HG_DB, GAIN_LP_DB = 14.0, 9.0


def transient_columns(times):
    settle = np.where(times < 100e-9, 0.0, 1 - np.exp(-(times - 100e-9) / 20e-9))

    def between(high_gain, low_power):
        return high_gain + (low_power - high_gain) * settle

    source = tone(0.02, FREQ, times, -np.pi / 2)
    gain = 10 ** (between(GAIN_HG_DB, GAIN_LP_DB) / 20)
    output = 0.003 + tone(gain * 0.01, FREQ, times, 1.0) + tone(0.002, 2 * FREQ, times)
    idd = between(9e-3, 5.5e-3) + tone(0.5e-3, 2 * FREQ, times, 0.3)
    vdd = 1.2 + tone(2e-3, 3 * FREQ, times)
    return {
        "v(src)": source,
        "v(out)": output,
        "v(vb2)": between(0.62, 0.003) + tone(1e-3, 2 * FREQ, times),
        "v(cg2)": between(1.05, 0.04),
        "v(vdd)": vdd,
        "vdd#branch": -idd,
    }


class TransientTest(FigureCase):
    @classmethod
    def setUpClass(cls):
        cls.times = uneven_times(500e-9, seed=5, carrier=FREQ)
        cls.columns = transient_columns(cls.times)

    def write(self, columns=None):
        write_table(self.folder / "tran.dat", "time", self.times, columns or self.columns)

    def check(self, figures):
        self.assertAlmostEqual(figures["gain_hg_db"], GAIN_HG_DB, delta=0.02)
        self.assertAlmostEqual(figures["gain_lp_db"], GAIN_LP_DB, delta=0.02)
        self.assertAlmostEqual(figures["p_hg_mw"], 1.2 * 9, delta=0.01)
        self.assertAlmostEqual(figures["p_lp_mw"], 1.2 * 5.5, delta=0.01)
        self.assertAlmostEqual(figures["idd_drop_ma"], 3.5, delta=0.01)
        self.assertAlmostEqual(figures["vb2_lp_mv"], 3.0, delta=0.05)
        self.assertAlmostEqual(figures["cg2_lp_mv"], 40.0, delta=0.05)

    def test_known_gain_power_and_bias(self):
        self.write()
        self.check(self.measure("tran"))

    def test_windows_of_partial_periods(self):
        self.write()
        self.check(self.measure("tran", "--hg", "50e-9:99.9e-9", "--lp", "449.95e-9:499.7e-9"))

    def test_partial_window_cut_to_whole_periods(self):
        start, stop = transient.whole_periods((50e-9, 99.9e-9), FREQ)
        self.assertEqual(start, 50e-9)
        self.assertAlmostEqual((stop - start) * FREQ, 121, places=9)
        self.assertEqual(transient.whole_periods((50e-9, 100.002e-9), FREQ), (50e-9, 100.002e-9))

    def test_supply_current_written_as_i_of_source(self):
        columns = dict(self.columns)
        columns["i(vdd)"] = columns.pop("vdd#branch")
        self.write(columns)
        self.check(self.measure("tran"))

    def test_window_outside_data_fails(self):
        self.write()
        self.assertFails("tran", "--lp", "460e-9:510e-9")

    def test_missing_column_fails(self):
        columns = dict(self.columns)
        del columns["v(cg2)"]
        self.write(columns)
        self.assertFails("tran")


# BROKEN FILES

class BrokenFileTest(FigureCase):
    def write_noise(self, row_text=None):
        frequency = np.linspace(2e9, 3e9, 11)
        write_table(self.folder / "noise.dat", "frequency", frequency, {"inoise_spectrum": 1e-9 + 0 * frequency})
        if row_text is not None:
            lines = (self.folder / "noise.dat").read_text().splitlines()
            lines[5] = row_text
            (self.folder / "noise.dat").write_text("\n".join(lines) + "\n")

    def test_file_reads(self):
        self.write_noise()
        self.measure("noise")

    def test_missing_file_fails(self):
        self.assertFails("noise")

    def test_garbled_number_fails(self):
        self.write_noise(" 2.40000000e+09  1.0000000O-09")
        self.assertFails("noise")

    def test_nan_fails(self):
        self.write_noise(" 2.40000000e+09  nan")
        self.assertFails("noise")

    def test_short_row_fails(self):
        self.write_noise(" 2.40000000e+09")
        self.assertFails("noise")

    def test_header_missing_fails(self):
        self.write_noise()
        lines = (self.folder / "noise.dat").read_text().splitlines()
        (self.folder / "noise.dat").write_text("\n".join(lines[1:]) + "\n")
        self.assertFails("noise")

    def test_no_folder_fails(self):
        env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, "-m", "rfmeas", "noise"], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
