import unittest
from unittest import mock

import compensation
from test_tt_iq import FakeNgspice

PRINTOUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
point: ibias 5.6 uA
f3db_mhz = 2.100000e+01
peak_db = 0.000000e+00
point: ibias 7.5 uA
f3db_mhz = 2.400000e+01
peak_db = 1.500000e-01
point: ibias 9.4 uA
f3db_mhz = 2.600000e+01
peak_db = 3.000000e-01
Note: Simulation executed from .control section
"""


class Run(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        spiceinit = mock.patch.object(compensation, "SPICEINIT", self.fake.root / "spiceinit")
        spiceinit.start()
        self.addCleanup(spiceinit.stop)
        self.job = ("sized", "ac", "tt", self.fake.root, self.fake.root / "ac_tt")

    def test_whole_run(self):
        self.fake.prints("ac_tt", PRINTOUT)
        variant, rows = compensation.run(self.job)
        self.assertEqual(rows, [("ac", "tt", 5.6, 0.0, 21.0, 0.0), ("ac", "tt", 7.5, 0.0, 24.0, 0.15),
                                ("ac", "tt", 9.4, 0.0, 26.0, 0.3)])

    def test_failed_runs(self):
        cases = {
            "an error line": PRINTOUT.replace("point: ibias 9.4 uA",
                                              "Error: measure  f3db  : failed!\npoint: ibias 9.4 uA"),
            "an abort": PRINTOUT + "run simulation(s) aborted\n",
            "a nan": PRINTOUT.replace("peak_db = 1.500000e-01", "peak_db = nan"),
            "a point short": PRINTOUT.replace("f3db_mhz = 2.600000e+01\n", ""),
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                self.fake.prints("ac_tt", text)
                with self.assertRaisesRegex(SystemExit, "compensation: sized ac tt"):
                    compensation.run(self.job)

    def test_exit_code(self):
        self.fake.prints("ac_tt", PRINTOUT)
        with mock.patch.dict("os.environ", FAKE_CODE="1"):
            with self.assertRaisesRegex(SystemExit, "compensation: sized ac tt: ngspice in .* exited with 1"):
                compensation.run(self.job)


if __name__ == "__main__":
    unittest.main()
