import contextlib
import io
import unittest

import mc_iq
from test_tt_iq import PRINTOUT, FakeNgspice, two_points


def printout(iq_ma):
    return PRINTOUT.replace("iq_ma = 2.907180e+00", f"iq_ma = {iq_ma}")


class Seeds(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)

    def main(self, seeds):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            mc_iq.main(["--netlist", str(self.fake.root), "--out", str(self.fake.root / "out"),
                        "--seeds", str(seeds), "--jobs", "2"])
        return printed.getvalue()

    def test_summary_by_hand(self):
        for values in (("2", "4", "9"), ("9", "4", "2")):
            with self.subTest(values=values):
                for seed, value in enumerate(values, mc_iq.FIRST_SEED):
                    self.fake.prints(f"seed_{seed}", printout(value))
                self.assertEqual(self.main(3), "iq_ma over 3 seeds from 2001: mean 5.0000, "
                                 "sigma 3.6056, least 2.0000, greatest 9.0000\n")

    def test_failed_seed_fails_the_run(self):
        cases = {
            "an error line": PRINTOUT + "Error: no such vector i(vdd)\n",
            "an abort": PRINTOUT + "run simulation(s) aborted\n",
            "two points": two_points(),
            "a nan": printout("nan"),
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                self.fake.prints("seed_2001", printout("2.5"))
                self.fake.prints("seed_2002", text)
                self.fake.prints("seed_2003", printout("2.7"))
                with self.assertRaises(SystemExit) as caught:
                    self.main(3)
                self.assertIn("mc_iq: seed 2002: ngspice in ", str(caught.exception.code))

    def test_one_seed_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(SystemExit) as caught:
                self.main(1)
        self.assertEqual(caught.exception.code, 2)


class Summary(unittest.TestCase):
    LINE = "iq_ma over 30 seeds from 2001: mean 3.0259, sigma 0.6424, least 2.2503, greatest 4.4988"

    def test_round_trip(self):
        line = mc_iq.summary([2.0, 4.0, 9.0], 2001)
        self.assertEqual(mc_iq.read_summary(line + "\n"),
                         {"seeds": 3, "first_seed": 2001, "mean": 5.0, "sigma": 3.6056,
                          "least": 2.0, "greatest": 9.0})

    def test_line_of_make_mc(self):
        self.assertEqual(mc_iq.read_summary(self.LINE)["sigma"], 0.6424)

    def test_garbled_or_short_lines(self):
        for line in ("", "iq_ma over 30 seeds from 2001: mean 3.0259, sigma 0.6424",
                     self.LINE.replace("sigma", "sigma:"), self.LINE.replace("0.6424", "nan"),
                     self.LINE.replace("0.6424", "0.64,24"), self.LINE.replace("30 seeds", "1 seeds"),
                     self.LINE.replace("least 2.2503", "least 3.2503"), self.LINE + " extra",
                     "Traceback (most recent call last):"):
            with self.subTest(line=line):
                with self.assertRaises(ValueError):
                    mc_iq.read_summary(line)


if __name__ == "__main__":
    unittest.main()
