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

    def main(self, seeds, *options):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            mc_iq.main(["--netlist", str(self.fake.root), "--out", str(self.fake.root / "out"),
                        "--seeds", str(seeds), "--jobs", "2", *options])
        return printed.getvalue()

    def refused(self, *options):
        with contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(SystemExit) as caught:
                self.main(*options)
        self.assertEqual(caught.exception.code, 2)

    def test_summary_by_hand(self):
        for values in (("2", "4", "9"), ("9", "4", "2")):
            with self.subTest(values=values):
                for seed, value in enumerate(values, mc_iq.FIRST_SEED):
                    self.fake.prints(f"seed_{seed}", printout(value))
                self.assertEqual(self.main(3), "iq_ma at tt over 3 seeds from 2001: mean 5.0000, "
                                 "sigma 3.6056, least 2.0000, greatest 9.0000\n")

    def test_corner_sets_the_mismatch_library(self):
        cases = {
            "tt": ("mos_tt_mismatch", "res_typ", "cap_typ", ".temp 27\n", "vdd=3.3 "),
            "ss": ("mos_ss_mismatch", "res_wcs", "cap_wcs", ".temp 85\n", "vdd=3 "),
            "ff": ("mos_ff_mismatch", "res_bcs", "cap_bcs", ".temp -40\n", "vdd=3.6 "),
        }
        for corner, expected in cases.items():
            with self.subTest(corner=corner):
                for seed in (2001, 2002):
                    self.fake.prints(f"seed_{seed}", printout(str(seed - 1998)))
                printed = self.main(2, "--corner", corner)
                self.assertTrue(printed.startswith(f"iq_ma at {corner} over 2 seeds from 2001: "))
                deck = (self.fake.root / "out/seed_2002/run.sp").read_text()
                for text in expected:
                    self.assertIn(text, deck)
                self.assertIn(".option seed=2002\n", deck)

    def test_unknown_corner_is_refused(self):
        self.refused(2, "--corner", "sf")

    def test_first_seed(self):
        for first in (1, 7):
            with self.subTest(first=first):
                for seed in (first, first + 1):
                    self.fake.prints(f"seed_{seed}", printout("3"))
                printed = self.main(2, "--first-seed", str(first))
                self.assertTrue(printed.startswith(f"iq_ma at tt over 2 seeds from {first}: "))
                deck = (self.fake.root / f"out/seed_{first + 1}/run.sp").read_text()
                self.assertIn(f".option seed={first + 1}\n", deck)

    def test_seed_zero_is_refused(self):
        self.refused(2, "--first-seed", "0")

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
        self.refused(1)


class Summary(unittest.TestCase):
    LINE = "iq_ma at tt over 30 seeds from 2001: mean 3.0259, sigma 0.6424, least 2.2503, greatest 4.4988"

    def test_round_trip(self):
        for corner in ("tt", "ss", "ff"):
            with self.subTest(corner=corner):
                line = mc_iq.summary([2.0, 4.0, 9.0], 2001, corner)
                self.assertEqual(mc_iq.read_summary(line + "\n"),
                                 {"corner": corner, "seeds": 3, "first_seed": 2001, "mean": 5.0,
                                  "sigma": 3.6056, "least": 2.0, "greatest": 9.0})

    def test_least_and_greatest_in_either_order(self):
        for values in ([2.0, 4.0, 9.0], [9.0, 4.0, 2.0]):
            with self.subTest(values=values):
                figures = mc_iq.read_summary(mc_iq.summary(values, 2001, "ff"))
                self.assertEqual((figures["least"], figures["greatest"]), (2.0, 9.0))

    def test_spread_of_nothing(self):
        line = "iq_ma at ss over 2 seeds from 2001: mean 3.0259, sigma 0.0000, least 3.0259, greatest 3.0259"
        self.assertEqual(mc_iq.read_summary(line)["sigma"], 0.0)

    def test_two_seeds_from_seed_one(self):
        line = self.LINE.replace("30 seeds from 2001", "2 seeds from 1")
        self.assertEqual(mc_iq.read_summary(line)["first_seed"], 1)

    def test_line_of_make_mc(self):
        self.assertEqual(mc_iq.read_summary(self.LINE)["sigma"], 0.6424)

    def test_garbled_or_short_lines(self):
        for line in ("", "iq_ma over 30 seeds from 2001: mean 3.0259, sigma 0.6424",
                     self.LINE.replace("sigma", "sigma:"), self.LINE.replace("0.6424", "nan"),
                     self.LINE.replace("0.6424", "0.64,24"), self.LINE.replace("30 seeds", "1 seeds"),
                     self.LINE.replace("least 2.2503", "least 3.2503"), self.LINE + " extra",
                     self.LINE.replace("at tt ", ""), self.LINE.replace("at tt", "at sf"),
                     self.LINE.replace("at tt", "at TT"), self.LINE.replace("from 2001", "from 0"),
                     self.LINE.replace("30 seeds", "2 seeds").replace("2.2503", "3.0260"),
                     "Traceback (most recent call last):"):
            with self.subTest(line=line):
                with self.assertRaises(ValueError):
                    mc_iq.read_summary(line)


if __name__ == "__main__":
    unittest.main()
