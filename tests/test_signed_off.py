import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from signed_off import signed_off  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell D G S VDD VSS
X0 D G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0 rfmode=1
X1 D G VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X2 D S VSS rsil l=47.5u w=0.5u
Cw0 D G 2.1e-15
.ends
"""


class SignedOffTest(unittest.TestCase):
    def test_every_mos_gets_pre_layout_1(self):
        text, devices = signed_off(EXTRACTED)
        self.assertEqual(devices, 2)
        self.assertNotIn("pre_layout=0", text)
        self.assertEqual(text.count("pre_layout=1"), 2)
        self.assertIn("rfmode=1", text)

    def test_resistors_and_wiring_are_kept(self):
        text, _ = signed_off(EXTRACTED)
        self.assertIn("X2 D S VSS rsil l=47.5u w=0.5u", text)
        self.assertIn("Cw0 D G 2.1e-15", text)

    def test_mos_without_the_flag_fails(self):
        with self.assertRaises(ValueError):
            signed_off(EXTRACTED.replace(" pre_layout=0 rfmode=1", " rfmode=1"))

    def test_continuation_line_fails(self):
        with self.assertRaises(ValueError):
            signed_off(EXTRACTED.replace(" pre_layout=0\n", "\n+ pre_layout=0\n"))

    def test_netlist_without_mos_fails(self):
        with self.assertRaises(ValueError):
            signed_off(".subckt cell A B\nR1 A B 1k\n.ends\n")


if __name__ == "__main__":
    unittest.main()
