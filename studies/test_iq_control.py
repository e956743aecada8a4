import tempfile
import unittest
from pathlib import Path

import iq_control
from test_tt_iq import PRINTOUT, FakeNgspice, two_points

CELL = """.subckt iq_control out_n out_p vmid cascode_n cascode_p vss
XM7 out_n vmid cascode_n cascode_n sg13_hv_pmos w=234u l=1u ng=117
XM14 out_p vmid cascode_p vss sg13_hv_nmos w=128u l=1u ng=64
.ends iq_control
"""


class Run(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        self.job = (2.0, self.fake.root / "x2", self.fake.root)

    def test_whole_run(self):
        self.fake.prints("x2", PRINTOUT)
        factor, points, mn = iq_control.run(self.job)
        self.assertEqual(points, [1.837813, 2.381942, 2.907181])
        self.assertEqual(mn, [0.977638, 1.24229, 1.488662])

    def test_failed_runs(self):
        cases = {
            "an error line": PRINTOUT.replace("point: ibias 9.4 uA", "Error: no such vector i(vdd)"),
            "two points": two_points(),
            "two mn_ma": PRINTOUT.replace("mn_ma = 1.488662e+00\n", ""),
            "a nan": PRINTOUT.replace("mn_ma = 1.242290e+00", "mn_ma = nan"),
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                self.fake.prints("x2", text)
                with self.assertRaisesRegex(iq_control.RunFailed, "M7 and M14 at 2 times: ngspice in "):
                    iq_control.run(self.job)


class Netlist(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.source = Path(folder.name) / "source"
        self.source.mkdir()
        (self.source / "line_driver.spice").write_text("* top\n")
        self.out = Path(folder.name) / "out"

    def test_fingers_scaled(self):
        (self.source / "iq_control.spice").write_text(CELL)
        iq_control.netlist(self.source, 2.0, self.out)
        text = (self.out / "iq_control.spice").read_text()
        self.assertIn("XM7 out_n vmid cascode_n cascode_n sg13_hv_pmos w=468u l=1u ng=234\n", text)
        self.assertIn("XM14 out_p vmid cascode_p vss sg13_hv_nmos w=256u l=1u ng=128\n", text)
        self.assertEqual((self.out / "line_driver.spice").read_text(), "* top\n")

    def test_missing_device(self):
        (self.source / "iq_control.spice").write_text(CELL.replace("XM14", "XM15"))
        with self.assertRaisesRegex(SystemExit, "holds XM7 of XM7, XM14"):
            iq_control.netlist(self.source, 2.0, self.out)


if __name__ == "__main__":
    unittest.main()
