import unittest
from unittest import mock

import compensation
from test_crossings import LOOP_N_PRINTOUT, loop_printout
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


INPUT_7_5 = "point: ibias 7.5 uA, vin at vmid + -0.5 V (input)"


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
        self.assertEqual(rows, [("ac", "tt", 5.6, "", 21.0, 0.0), ("ac", "tt", 7.5, "", 24.0, 0.15),
                                ("ac", "tt", 9.4, "", 26.0, 0.3)])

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

    def test_loop_bench(self):
        self.fake.prints("loop_n_tt", LOOP_N_PRINTOUT)
        variant, rows = compensation.run(("sized", "loop_n", "tt", self.fake.root, self.fake.root / "loop_n_tt"))
        self.assertEqual([row[2:4] for row in rows], [(5.6, "input"), (7.5, "input"), (9.4, "input"),
                                                      (5.6, "output"), (7.5, "output"), (9.4, "output")])
        self.assertEqual(rows[3], ("loop_n", "tt", 5.6, "output", 66.844, 47.90063))

    def test_points_out_of_order_or_missing(self):
        cases = {
            "loop_n": {
                "output first": (loop_printout("loop_n", order=("output", "input")),
                                 "5.6 uA output, 7.5 uA output"),
                "a point missing": (LOOP_N_PRINTOUT.replace(f"{INPUT_7_5}\n", ""),
                                    "ran 5.6 uA input, 9.4 uA input, 5.6 uA output"),
                "an ibias twice": (LOOP_N_PRINTOUT.replace(INPUT_7_5.replace("7.5", "9.4"), INPUT_7_5),
                                   "ran 5.6 uA input, 7.5 uA input, 7.5 uA input"),
                "the form before": (LOOP_N_PRINTOUT.replace(" (input)", ""), "not a point of loop_n"),
                "a garbled vin": (LOOP_N_PRINTOUT.replace("-0.547208 V", "-0.5472O8 V"), "not a point of loop_n"),
            },
            "ac": {
                "out of order": (PRINTOUT.replace("ibias 5.6", "ibias x").replace("ibias 7.5", "ibias 5.6")
                                         .replace("ibias x", "ibias 7.5"), "ran 7.5 uA, 5.6 uA, 9.4 uA, not the 3"),
                "a point missing": (PRINTOUT.replace("point: ibias 9.4 uA\n", ""), "ran 5.6 uA, 7.5 uA, not the 3"),
                "a garbled point": (PRINTOUT.replace("ibias 7.5 uA", "ibias 7.5 uA at vmid"), "ran 5.6 uA, 9.4 uA"),
            },
        }
        for bench, texts in cases.items():
            for case, (text, said) in texts.items():
                with self.subTest(bench=bench, case=case):
                    self.fake.prints(f"{bench}_tt", text)
                    job = ("sized", bench, "tt", self.fake.root, self.fake.root / f"{bench}_tt")
                    with self.assertRaisesRegex(SystemExit, f"compensation: sized {bench} tt.*{said}"):
                        compensation.run(job)

    def test_exit_code(self):
        self.fake.prints("ac_tt", PRINTOUT)
        with mock.patch.dict("os.environ", FAKE_CODE="1"):
            with self.assertRaisesRegex(SystemExit, "compensation: sized ac tt: ngspice in .* exited with 1"):
                compensation.run(self.job)


if __name__ == "__main__":
    unittest.main()
