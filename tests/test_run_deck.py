import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_rfmeas import FigureCase, write_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


class RunDeckTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.header = self.folder / "header.spice"
        self.header.write_text("* test corner\n.param vdd=1.2\n")

    def run_deck(self, deck, data="divider.dat", core="schematic", header=True, netlist=None, options=()):
        env = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        env.pop("SIGNOFF_HEADER", None)
        env.pop("SIGNOFF_NETLIST", None)
        if header:
            env["SIGNOFF_HEADER"] = str(self.header)
        if netlist:
            env["SIGNOFF_NETLIST"] = str(netlist)
        return subprocess.run([sys.executable, "benches/run_deck.py", "--core", core, *options, str(CASES / deck), data],
                              cwd=ROOT, env=env, capture_output=True, text=True)

    def test_given_parameter_wins(self):
        result = self.run_deck("divider_default_op.sp", options=("--param", "vdd=3"))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = (self.folder / "divider.dat").read_text().split()
        self.assertAlmostEqual(float(values[-1]), 1.5, places=6)

    def test_garbled_parameter_fails(self):
        result = self.run_deck("divider_op.sp", options=("--param", "vdd"))
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse((self.folder / "divider.dat").exists())

    def test_divider_runs_with_the_header(self):
        result = self.run_deck("divider_op.sp")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("schematic", result.stdout)
        self.assertNotIn("=", result.stdout)
        values = (self.folder / "divider.dat").read_text().split()
        self.assertAlmostEqual(float(values[-1]), 0.6, places=6)

    def test_header_parameters_win_over_the_deck_defaults(self):
        result = self.run_deck("divider_default_op.sp")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = (self.folder / "divider.dat").read_text().split()
        self.assertAlmostEqual(float(values[-1]), 0.6, places=6)

    def test_simulation_error_fails(self):
        result = self.run_deck("divider_unknown_cell.sp")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ngspice failed", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_data_file_fails(self):
        result = self.run_deck("divider_op.sp", data="dc.dat")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("wrote no dc.dat", result.stderr)

    def test_stale_data_file_is_not_taken(self):
        (self.folder / "dc.dat").write_text(" v-sweep i_m1\n 0 1\n")
        result = self.run_deck("divider_op.sp", data="dc.dat")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_header_fails(self):
        result = self.run_deck("divider_op.sp", header=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER", result.stderr)

    def test_missing_netlist_fails(self):
        result = self.run_deck("divider_op.sp", core="netlist", netlist=self.folder / "none.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no netlist", result.stderr)

    def test_deck_without_the_top_level_fails_on_the_netlist(self):
        netlist = self.folder / "cells.spice"
        netlist.write_text("* empty\n")
        result = self.run_deck("divider_op.sp", core="netlist", netlist=netlist)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("takes nothing from the netlist", result.stderr)


PORTS = {"v(xdut.g1)": 0.52, "v(xdut.vb2)": 0.61, "vdd#branch": -7.2e-3}


class PortShiftTest(FigureCase):
    def write(self, name, values):
        write_table(self.folder / name, "v-sweep", np.array([0.0]),
                    {column: np.array([value]) for column, value in values.items()})

    def test_known_shift(self):
        self.write("ports.dat", PORTS)
        self.write("ports_netlist.dat", dict(PORTS, **{"v(xdut.vb2)": 0.6135, "vdd#branch": -7.19e-3}))
        figures = self.measure("ports")
        self.assertAlmostEqual(figures["op_shift_mv"], 3.5, places=4)
        self.assertAlmostEqual(figures["idd_shift_ua"], 10.0, places=3)

    def test_missing_net_fails(self):
        self.write("ports.dat", PORTS)
        self.write("ports_netlist.dat", {"v(xdut.g1)": 0.52, "vdd#branch": -7.2e-3})
        self.assertFails("ports")

    def test_missing_netlist_run_fails(self):
        self.write("ports.dat", PORTS)
        self.assertFails("ports")


if __name__ == "__main__":
    unittest.main()
