import dataclasses
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import fit, lna, simulate  # noqa: E402
from rfmeas.reader import DataError  # noqa: E402
from test_rfmeas import write_table  # noqa: E402

FREQUENCY = np.linspace(1e9, 5e9, 41)
OMEGA = 2 * np.pi * FREQUENCY
CASES = Path(__file__).resolve().parent / "cases"


PORTS = 8


def known_blocks(scale=1.0):
    """A bench admittance with a different, known g, c and h on every entry that the model reads."""
    entries = {}
    for number, name in enumerate(fit.ENTRIES, 1):
        entries[name] = fit.Admittance(g=scale * 1e-4 * number, c=scale * 1e-15 * (20 + number), h=1e-24 * number)
    return fit.Blocks(entries)


def bench_admittance(blocks):
    """The block bench's admittance for those blocks, with the bench's chokes put back."""
    y = np.zeros((len(FREQUENCY), PORTS, PORTS), complex)
    for name, (row, column) in fit.ENTRIES.items():
        y[:, row, column] = blocks[name](OMEGA)
    choke = 1 / (1j * OMEGA * fit.CHOKE)
    for port in (fit.G1, fit.G2, fit.S, fit.D, fit.D, fit.IN, fit.VDD):
        y[:, port, port] += choke
    y[:, fit.D, fit.IN] -= choke
    y[:, fit.IN, fit.D] -= choke
    return y


def write_sparameters(path, y):
    unit = np.eye(PORTS)
    s = (unit - fit.Z0 * y) @ np.linalg.inv(unit + fit.Z0 * y)
    write_table(path, "frequency", FREQUENCY,
                {f"s_{row + 1}_{column + 1}": s[:, row, column] for row in range(PORTS) for column in range(PORTS)})


def lossless_passives():
    capacitor = fit.Admittance(0.0, 10e-15)
    return fit.Passives(cin=fit.Admittance(0.0, 5e-12), cc2=fit.Admittance(0.0, 0.35e-12), cout=fit.Admittance(0.0, 6e-12),
                        rd=fit.Admittance(1 / 190, 0.0), rb1=capacitor, rb2=capacitor,
                        decoupling=fit.Series(9.0, 11.7e-12), shunt=fit.Series(1e12, 1e-18), wire_scale=1.0)


def simple_model(third=0.1, second=0.05, drain_noise=0.0):
    """A core of two transconductors and a follower, lossless where the test needs it."""
    y = {name: fit.Admittance(0.0, 0.0) for name in fit.ENTRIES}
    y["g1_g1"] = fit.Admittance(0.0, 200e-15)
    y["g1_s"] = y["s_g1"] = fit.Admittance(0.0, -180e-15)
    y["d_g1"], y["d_s"] = fit.Admittance(0.02, 0.0), fit.Admittance(-0.02, 0.0)
    y["s_g1"] = fit.Admittance(-0.02, -180e-15)
    y["s_s"] = fit.Admittance(0.02, 180e-15)
    y["g2_g2"] = fit.Admittance(0.0, 10e-15)
    y["g2_s"] = y["s_g2"] = fit.Admittance(0.0, -5e-15)
    y["in_in"], y["out_in"], y["out_out"] = fit.Admittance(0.0, 100e-15), fit.Admittance(-0.03, 0.0), fit.Admittance(0.04, 0.0)
    noise = fit.NoiseCurrent(FREQUENCY, np.full(len(FREQUENCY), drain_noise))
    silent = fit.NoiseCurrent(FREQUENCY, np.zeros(len(FREQUENCY)))
    return lna.Model(fit.Blocks(y), lossless_passives(), fit.Polynomial(0.02, second, third),
                     fit.Polynomial(0.0, 0.0, 0.0), fit.Surface({(1, 0): 0.03}), noise, silent, 27.0)


class FitTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def test_admittance_known_answer(self):
        answer = fit.Admittance(2e-3, 150e-15, 3e-24)
        found = fit.fit_admittance(FREQUENCY, answer(OMEGA))
        for name in ("g", "c", "h"):
            self.assertAlmostEqual(getattr(found, name) / getattr(answer, name), 1.0, places=6)

    def test_series_known_answer(self):
        answer = fit.Series(9.0, 11.7e-12)
        found = fit.fit_series(FREQUENCY, answer(OMEGA))
        self.assertAlmostEqual(found.r, 9.0, places=9)
        self.assertAlmostEqual(found.c / 11.7e-12, 1.0, places=9)

    def test_series_inductive_group_fails(self):
        with self.assertRaises(DataError):
            fit.fit_series(FREQUENCY, 1.0 / (1j * OMEGA * 1e-9))

    def test_blocks_known_answer_through_the_file(self):
        answer = known_blocks()
        write_sparameters(self.folder / "blocks.dat", bench_admittance(answer))
        found = fit.read_blocks(self.folder / "blocks.dat")
        for name in fit.ENTRIES:
            self.assertAlmostEqual(found[name].g, answer[name].g, delta=1e-9, msg=name)
            self.assertAlmostEqual(found[name].c, answer[name].c, delta=1e-19, msg=name)

    def test_factor_of_two_is_seen(self):
        write_sparameters(self.folder / "blocks.dat", bench_admittance(known_blocks(scale=2.0)))
        found = fit.read_blocks(self.folder / "blocks.dat")
        self.assertAlmostEqual(found["d_g1"].g / known_blocks()["d_g1"].g, 2.0, places=4)

    def test_drain_polynomial_sign(self):
        # The held drain source carries the negative of the current that the core draws.
        offset = np.arange(-0.1, 0.1001, 0.005)
        drawn = 3e-3 + 0.02 * offset + 0.09 * offset**2 - 0.007 * offset**3
        write_table(self.folder / "branch.dat", "v-sweep", offset, {"i(vd)": -drawn})
        found = fit.read_drain_polynomial(self.folder / "branch.dat")
        self.assertAlmostEqual(found.first, 0.02, places=8)
        self.assertAlmostEqual(found.second, 0.09, places=7)
        self.assertAlmostEqual(found.third, -0.007, places=6)

    def test_source_polynomial_sign(self):
        # The held source takes the current that the branch drives into S, with its own sign.
        offset = np.arange(-0.1, 0.1001, 0.005)
        driven = 3e-3 + 0.02 * offset - 0.05 * offset**2 + 0.004 * offset**3
        write_table(self.folder / "branch.dat", "v-sweep", offset, {"i(vd)": -0.2 * driven, "i(vs)": driven})
        found = fit.read_source_polynomial(self.folder / "branch.dat")
        self.assertAlmostEqual(found.first, 0.02, places=8)
        self.assertAlmostEqual(found.second, -0.05, places=7)
        self.assertAlmostEqual(found.third, 0.004, places=6)
        drain = fit.read_drain_polynomial(self.folder / "branch.dat")
        self.assertAlmostEqual(drain.first / found.first, 0.2, places=8)

    def write_follower(self, current_of, span=0.06, step=0.006):
        # Gate-source and output offsets on a grid, as the nested sweep writes them
        grid = np.arange(-span, span + step / 2, step)
        gate, out = (values.ravel() for values in np.meshgrid(grid, grid))
        write_table(self.folder / "follower.dat", "v-sweep", gate,
                    {"v(in)": gate + out + 1.1, "v(out)": out + 0.5, "i(vout)": current_of(gate, out)})
        return fit.Operating(source=0.0, drain=1.1, output=0.5)

    def test_follower_surface_known_answer(self):
        operating = self.write_follower(lambda gate, out: 0.034 * gate - 0.007 * out + 0.11 * gate**2 + 0.02 * gate * out
                                        - 0.1 * gate**3 + 0.05 * out**3)
        found = fit.read_follower_surface(self.folder / "follower.dat", operating).terms
        for key, value in {(1, 0): 0.034, (0, 1): -0.007, (2, 0): 0.11, (1, 1): 0.02, (3, 0): -0.1, (0, 3): 0.05}.items():
            self.assertAlmostEqual(found[key], value, places=6, msg=key)
        self.assertAlmostEqual(found[(0, 2)], 0.0, places=6)

    def test_follower_surface_gives_the_taylor_terms_of_a_steep_curve(self):
        # An exponential in the gate-source voltage, which a wide fit of low order bends
        operating = self.write_follower(lambda gate, out: 3e-3 * np.exp(gate / 0.06) * (1 - 0.2 * out))
        found = fit.read_follower_surface(self.folder / "follower.dat", operating).terms
        self.assertAlmostEqual(found[(3, 0)] / (3e-3 / 6 / 0.06**3), 1.0, delta=0.01)
        self.assertAlmostEqual(found[(2, 1)] / (-0.2 * 3e-3 / 2 / 0.06**2), 1.0, delta=0.01)

    def test_follower_surface_too_narrow_fails(self):
        operating = self.write_follower(lambda gate, out: 0.03 * gate, span=0.03, step=0.003)
        with self.assertRaises(DataError):
            fit.read_follower_surface(self.folder / "follower.dat", operating)

    def test_short_sweep_fails(self):
        offset = np.arange(-0.05, 0.0501, 0.005)
        write_table(self.folder / "branch.dat", "v-sweep", offset, {"i(vd)": offset})
        with self.assertRaises(DataError):
            fit.read_drain_polynomial(self.folder / "branch.dat")

    def test_missing_column_fails(self):
        write_table(self.folder / "blocks.dat", "frequency", FREQUENCY, {"s_1_1": np.ones(len(FREQUENCY), complex)})
        with self.assertRaises(DataError):
            fit.read_blocks(self.folder / "blocks.dat")

    def test_garbled_file_fails(self):
        (self.folder / "blocks.dat").write_text(" frequency s_1_1 s_1_1\n 1e9 0.5 oops\n")
        with self.assertRaises(DataError):
            fit.read_blocks(self.folder / "blocks.dat")

    def test_negative_noise_fails(self):
        write_table(self.folder / "noise.dat", "frequency", FREQUENCY, {"onoise_spectrum": -np.ones(len(FREQUENCY))})
        with self.assertRaises(DataError):
            fit.read_noise_current(self.folder / "noise.dat")

    def test_incomplete_parameters_fail(self):
        data = fit.flatten(known_blocks())
        del data["d_g1"]
        with self.assertRaises(DataError):
            fit.blocks_from(data)


class EquationTest(unittest.TestCase):
    def test_noise_of_the_gate_coil_alone(self):
        # Lossless spirals, a noiseless core and a silent follower leave the gate coil's loss,
        # which sits in series with the source: F = 1 + R T / (Rs T0).
        model = simple_model()
        model.passives.rd = fit.Admittance(0.0, 0.0)
        with mock.patch.object(lna, "QSPIRAL", 1e12):
            figure = lna.noise_figure(lna.F0, model)
        resistance = 2 * np.pi * lna.F0 * lna.LG / lna.QG
        expected = 10 * np.log10(1 + resistance / lna.RS * lna.kelvin(27.0) / lna.T0)
        self.assertAlmostEqual(figure, expected, places=6)

    def test_drain_noise_raises_the_figure(self):
        quiet, noisy = simple_model(), simple_model(drain_noise=4e-22)
        self.assertGreater(lna.noise_figure(lna.F0, noisy), lna.noise_figure(lna.F0, quiet) + 0.05)

    def test_iip3_falls_3_db_per_doubling_of_the_cubic(self):
        single = lna.iip3_dbm(simple_model(third=0.1, second=0.0))
        double = lna.iip3_dbm(simple_model(third=0.2, second=0.0))
        self.assertAlmostEqual(single - double, 10 * np.log10(2), places=6)

    def test_iip3_sees_the_sign_of_the_second_branch(self):
        # M2's cubic against M1's: opposite signs cancel, equal signs add.
        figures = {}
        for sign in (1, -1):
            model = simple_model(third=0.1, second=0.0)
            model.branch2 = fit.Polynomial(0.0, 0.0, sign * 0.05)
            figures[sign] = lna.iip3_dbm(model)
        self.assertGreater(figures[-1], figures[1] + 3.0)

    def test_iip3_follows_the_share_of_m1_current_in_d(self):
        # Without second-order terms the product at OUTB is the cubic current times its transfer
        # impedance. With half of M1's linear current drawn from VDD, as in the gain step, the
        # cubic current is shared alike, and the fundamental changes with the linear network.
        whole = simple_model(second=0.0)
        half = simple_model(second=0.0)
        half.blocks.y["d_g1"] = fit.Admittance(0.01, 0.0)
        half.blocks.y["vdd_g1"] = fit.Admittance(0.01, 0.0)

        def product_and_fundamental(model, share_d, share_vdd):
            matrix, y_source, _ = lna.nodes(2 * np.pi * 2.42e9, model.blocks, model.passives, 27.0)
            impedance = np.linalg.inv(matrix)
            transfer = impedance[lna.OUTB, lna.S] - share_d * impedance[lna.OUTB, lna.D] - share_vdd * impedance[lna.OUTB, lna.VDD]
            matrix, y_source, _ = lna.nodes(2 * np.pi * 2.44e9, model.blocks, model.passives, 27.0)
            return abs(transfer), abs(np.linalg.solve(matrix, np.eye(len(matrix))[lna.RFIN] * y_source)[lna.OUTB])

        product_whole, fundamental_whole = product_and_fundamental(whole, 1.0, 0.0)
        product_half, fundamental_half = product_and_fundamental(half, 0.5, 0.5)
        expected = 10 * np.log10(fundamental_half / fundamental_whole) - 10 * np.log10(product_half / product_whole)
        self.assertGreater(abs(expected), 0.2)
        self.assertAlmostEqual(lna.iip3_dbm(half) - lna.iip3_dbm(whole), expected, places=4)

    def test_shunt_from_g1_to_its_switch_lowers_the_gain(self):
        # A closed switch (SHB to S) and the shunt's 200 ohm across the gate take signal from M1.
        model = simple_model()
        gain = lna.db(lna.response(lna.F0, model.blocks, model.passives, 27.0).s21[0])
        model.passives.shunt = fit.Series(200.0, 2e-12)
        model.blocks.y["shb_shb"] = fit.Admittance(0.04, 0.0)
        model.blocks.y["shb_s"] = model.blocks.y["s_shb"] = fit.Admittance(-0.04, 0.0)
        model.blocks.y["s_s"] = fit.Admittance(0.06, 180e-15)
        shunted = lna.db(lna.response(lna.F0, model.blocks, model.passives, 27.0).s21[0])
        self.assertLess(shunted, gain - 2.0)

    def test_iip3_does_not_depend_on_the_probe(self):
        model = simple_model()
        self.assertAlmostEqual(lna.iip3_dbm(model, amplitude=1e-3), lna.iip3_dbm(model, amplitude=1e-5), places=6)

    def test_gain_follows_the_transconductance(self):
        low = simple_model()
        high = simple_model()
        high.blocks.y["d_g1"] = fit.Admittance(0.04, 0.0)
        high.blocks.y["d_s"] = fit.Admittance(-0.04, 0.0)
        high.blocks.y["s_g1"] = fit.Admittance(-0.04, -180e-15)
        high.blocks.y["s_s"] = fit.Admittance(0.04, 180e-15)
        s21 = [lna.db(lna.response(lna.F0, model.blocks, model.passives, 27.0).s21[0]) for model in (low, high)]
        self.assertGreater(s21[1], s21[0] + 1.0)

    def test_spiral_is_its_dc_resistance_at_low_frequency(self):
        omega_q = 2 * np.pi * lna.F0
        at_f0 = lna.spiral(omega_q, lna.LD)
        self.assertAlmostEqual(at_f0.real, omega_q * lna.LD / lna.QSPIRAL, delta=1e-9)
        self.assertAlmostEqual(at_f0.imag, omega_q * lna.LD, delta=1e-9)
        low = lna.spiral(2 * np.pi * 20e6, lna.LD)
        self.assertAlmostEqual(low.real, lna.RDC_PER_HENRY * lna.LD, delta=0.01)
        hot = lna.spiral(1e3, lna.LD, temp=85.0)
        self.assertAlmostEqual(hot.real, lna.RDC_PER_HENRY * lna.LD * (1 + lna.TC_SPIRAL * 58), delta=1e-6)
        # Below the skin corner the skin inductor adds its half back.
        self.assertAlmostEqual(low.imag / (2 * np.pi * 20e6 * lna.LD), 1.037, delta=0.002)

    def test_follower_draws_its_drain_current_from_vdd(self):
        # With the tank open, VDD moves only by the follower's drain current, gm5 times its
        # gate-source voltage, drawn through the decoupling and the wire: it falls as D rises.
        model = simple_model()
        model.passives.rd = fit.Admittance(0.0, 0.0)
        omega = 2 * np.pi * lna.F0
        with mock.patch.object(lna, "LD", 1e3):
            matrix, _, _ = lna.nodes(omega, model.blocks, model.passives, 27.0)
        voltages = np.linalg.solve(matrix, np.eye(len(matrix))[lna.D] * 1e-3)
        y_vdd = model.passives.decoupling(omega) + 1 / (1j * omega * lna.LSUP + lna.RWIRE)
        expected = -0.03 * (voltages[lna.D] - voltages[lna.OUTB]) / y_vdd
        self.assertAlmostEqual(abs(voltages[lna.VDD] / expected), 1.0, places=3)
        self.assertAlmostEqual(np.angle(voltages[lna.VDD] / expected), 0.0, places=3)


class BenchTest(unittest.TestCase):
    def run_model(self, env):
        return subprocess.run([sys.executable, "-m", "model", "bench"], cwd=ROOT, env=env, capture_output=True, text=True)

    def test_outside_signoff_fails(self):
        env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        result = self.run_model(env)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_netlist_fails(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        (folder / "header.spice").write_text("* corner\n.param vdd=1.2\n")
        env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                   SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
        result = self.run_model(env)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cells.spice", result.stderr)

    def test_failed_simulation_fails(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        (folder / "header.spice").write_text("* corner\n.param vdd=1.2\n")
        (folder / "cells.spice").write_text("* no cells\n")
        setting = simulate.Setting(folder / "header.spice", folder / "cells.spice", folder)
        with self.assertRaises(simulate.SimulationError):
            simulate.run(CASES / "divider_unknown_cell.sp", "divider.dat", setting)

    def test_top_needs_a_cell_of_the_netlist(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        (folder / "header.spice").write_text("* corner\n")
        (folder / "cells.spice").write_text(".subckt other A B\n.ends\n")
        setting = simulate.Setting(folder / "header.spice", folder / "cells.spice", folder)
        with self.assertRaises(simulate.SimulationError):
            setting.top()

    def test_top_swaps_every_cell_of_the_netlist(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        (folder / "header.spice").write_text("* corner\n")
        (folder / "cells.spice").write_text(".subckt lna_core D\n.ends\n.subckt lna_buffer IN OUT\n.ends\n")
        setting = simulate.Setting(folder / "header.spice", folder / "cells.spice", folder)
        includes = [line for line in setting.top().read_text().splitlines() if line.startswith(".include")]
        self.assertEqual([Path(line.split()[1]).name for line in includes], ["spiral.spice"])

    def test_schematic_setting_keeps_the_top_level(self):
        folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        (folder / "header.spice").write_text("* corner\n.param vdd=1.2 iref=18u\n")
        setting = simulate.Setting(folder / "header.spice", None, folder)
        self.assertEqual(setting.top(), simulate.TOP)
        text = simulate.deck_text(simulate.BENCHES / "iip3_hg.sp", setting, {"tone": "1e-3"})
        body = text[text.index("board.spice"):text.index(".control")]
        self.assertIn(".param vdd=1.2 iref=18u", body)
        self.assertTrue(body.rstrip().endswith(".param tone=1e-3"))

if __name__ == "__main__":
    unittest.main()
