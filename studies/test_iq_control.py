import contextlib
import io
import math
import tempfile
import unittest
from pathlib import Path

import iq_control
from iq_control import StudyError, crossing, peak, scaled, scaled_cell, slope
from test_tt_iq import PRINTOUT, FakeNgspice, two_points



# one instance a finger, as the netlist writer draws them
def fingers(name, joined, count):
    return "".join(f"{name}_{finger} {joined}\n" for finger in range(1, count + 1))


CELL = (".subckt iq_control vdd vss vbias1 vbias2 ref_n ref_p\n"
        + fingers("XM7", "ref_n vbias1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1", 238)
        + fingers("XMD1", "ref_n ref_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1", 1)
        + fingers("XM14", "ref_p vbias2 vss vss sg13_hv_nmos w=2u l=2u ng=1", 26)
        + fingers("XMD2", "ref_p ref_p vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1", 1)
        + ".ends iq_control\n")

POINTS = [1.837813, 2.381942, 2.907181]
MN = [0.977638, 1.24229, 1.488662]


class Run(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        self.job = (2.0, self.fake.root / "x2", self.fake.root, "tt")

    def test_whole_run(self):
        self.fake.prints("x2", PRINTOUT)
        factor, points, mn, iq_ma = iq_control.run(self.job)
        self.assertEqual(points, POINTS)
        self.assertEqual(mn, MN)
        self.assertEqual(iq_ma, 2.90718)

    def test_corner_reaches_the_deck(self):
        self.fake.prints("x2", PRINTOUT)
        iq_control.run((2.0, self.fake.root / "x2", self.fake.root, "ff"))
        deck = (self.fake.root / "x2/run.sp").read_text()
        for text in ("cornerMOShv.lib mos_ff\n", "res_bcs\n", "cap_bcs\n", ".temp -40\n", "vdd=3.6 "):
            self.assertIn(text, deck)

    def test_failed_runs(self):
        cases = {
            "an error line": PRINTOUT.replace("point: ibias 9.4 uA", "Error: no such vector i(vdd)"),
            "two points": two_points(),
            "two mn_ma": PRINTOUT.replace("mn_ma = 1.488662e+00\n", ""),
            "no iq_ma": PRINTOUT.replace("iq_ma = 2.907180e+00\n", ""),
            "a nan": PRINTOUT.replace("mn_ma = 1.242290e+00", "mn_ma = nan"),
            "a garbled iq_ma": PRINTOUT.replace("iq_ma = 2.907180e+00", "iq_ma = 2.9O7180e+00"),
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

    def test_fingers_added(self):
        (self.source / "iq_control.spice").write_text(CELL)
        fingers = iq_control.netlist(self.source, 2.0, self.out)
        self.assertEqual(fingers, {"XM7": 476, "XM14": 52})
        lines = (self.out / "iq_control.spice").read_text().splitlines()
        self.assertEqual(lines[0], ".subckt iq_control vdd vss vbias1 vbias2 ref_n ref_p")
        self.assertEqual(lines[1:477], fingers_of("XM7", "ref_n vbias1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1", 476))
        self.assertEqual(lines[477], "XMD1_1 ref_n ref_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1")
        self.assertEqual(lines[478:530], fingers_of("XM14", "ref_p vbias2 vss vss sg13_hv_nmos w=2u l=2u ng=1", 52))
        self.assertEqual(lines[530:], ["XMD2_1 ref_p ref_p vdd vdd sg13_hv_pmos w=10u l=0.4u ng=1",
                                       ".ends iq_control"])
        self.assertEqual((self.out / "line_driver.spice").read_text(), "* top\n")

    def test_fingers_removed(self):
        (self.source / "iq_control.spice").write_text(CELL)
        self.assertEqual(iq_control.netlist(self.source, 0.5, self.out), {"XM7": 119, "XM14": 13})
        text = (self.out / "iq_control.spice").read_text()
        self.assertIn("XM7_119 ref_n vbias1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1\n", text)
        self.assertNotIn("XM7_120 ", text)
        self.assertIn("XM14_13 ", text)
        self.assertNotIn("XM14_14 ", text)
        self.assertEqual(len(text.splitlines()), 2 + 119 + 13 + 2)

    def test_missing_device(self):
        (self.source / "iq_control.spice").write_text(CELL.replace("XM14_", "XM15_"))
        with self.assertRaisesRegex(StudyError, "holds XM7 of XM7, XM14"):
            iq_control.netlist(self.source, 2.0, self.out)

    def test_missing_cell(self):
        with self.assertRaisesRegex(StudyError, "holds no iq_control.spice"):
            iq_control.netlist(self.source, 2.0, self.out)


def fingers_of(name, joined, count):
    return fingers(name, joined, count).splitlines()


class PerFinger(unittest.TestCase):
    def test_one_finger_devices(self):
        cell = CELL.replace(fingers("XM7", "ref_n vbias1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1", 238),
                            "XM7_1 ref_n vbias1 vdd vdd sg13_hv_pmos w=50u l=2u ng=1\n")
        text, counts = scaled_cell(cell, 0.001, "cell")
        self.assertEqual(counts, {"XM7": 1, "XM14": 1})
        text, counts = scaled_cell(cell, 1.4, "cell")
        self.assertEqual(counts, {"XM7": 1, "XM14": 36})
        self.assertIn("XM7_1 ref_n vbias1 vdd vdd sg13_hv_pmos w=50u l=2u ng=1\n", text)
        text, counts = scaled_cell(cell, 1.5, "cell")
        self.assertEqual(counts["XM7"], 2)
        self.assertIn("XM7_2 ref_n vbias1 vdd vdd sg13_hv_pmos w=50u l=2u ng=1\n", text)

    # the old form, one instance with ng fingers, has no finger number
    def test_garbled_names_fail(self):
        cases = {
            "the old form": CELL.replace("XM14_1 ref_p vbias2 vss vss sg13_hv_nmos w=2u l=2u ng=1",
                                         "XM14 ref_p vbias2 vss vss sg13_hv_nmos w=52u l=2u ng=26"),
            "no number": CELL.replace("XM7_3 ", "XM7_ "),
            "finger 0": CELL.replace("XM7_1 ", "XM7_0 "),
            "a letter": CELL.replace("XM14_2 ", "XM14_2b "),
            "a gap": CELL.replace("XM7_17 ref_n vbias1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1\n", ""),
            "a duplicate": CELL.replace("XM7_5 ", "XM7_4 "),
            "another net": CELL.replace("XM7_9 ref_n vbias1", "XM7_9 ref_p vbias1"),
            "another width": CELL.replace("XM14_26 ref_p vbias2 vss vss sg13_hv_nmos w=2u",
                                          "XM14_26 ref_p vbias2 vss vss sg13_hv_nmos w=4u"),
        }
        for case, cell in cases.items():
            with self.subTest(case=case), self.assertRaisesRegex(StudyError, "^cell: XM"):
                scaled_cell(cell, 2.0, "cell")


class Scaled(unittest.TestCase):
    LINES = fingers_of("XM14", "ref_p vbias2 vss vss sg13_hv_nmos w=2u l=2u ng=1", 26)

    def test_fingers_are_rounded(self):
        self.assertEqual(len(scaled("XM14", self.LINES, 0.7)), 18)
        self.assertEqual(len(scaled("XM14", self.LINES, 2.2524)), 59)
        self.assertEqual(len(scaled("XM14", self.LINES, 2.2488)), 58)

    def test_never_below_one_finger(self):
        self.assertEqual(scaled("XM14", self.LINES, 0.001),
                         ["XM14_1 ref_p vbias2 vss vss sg13_hv_nmos w=2u l=2u ng=1"])

    def test_instances_keep_the_finger_width(self):
        self.assertEqual(scaled("XM14", self.LINES[:2], 2.0),
                         fingers_of("XM14", "ref_p vbias2 vss vss sg13_hv_nmos w=2u l=2u ng=1", 4))

    def test_garbled_sizes_fail(self):
        line = self.LINES[0]
        for garbled in (line.replace("ng=1", "ng=2"), line.replace("ng=1", "ng=0"),
                        line.replace("ng=1", "ng=1.0"), line.replace("ng=1", ""),
                        line.replace("w=2u ", ""), line.replace("w=2u", "w2u")):
            with self.subTest(line=garbled), self.assertRaisesRegex(StudyError, "XM14_1 "):
                scaled("XM14", [garbled] + self.LINES[1:], 2.0)


class Peak(unittest.TestCase):
    def test_greatest_point_in_either_order(self):
        self.assertEqual(peak(POINTS, MN, 2.90718), (9.4, 1.488662))
        self.assertEqual(peak(POINTS[::-1], MN[::-1], 2.90718), (5.6, 1.488662))
        self.assertEqual(peak([2.0, 3.0, 1.0], [0.2, 0.3, 0.1], 3.0), (7.5, 0.3))

    def test_iq_ma_within_the_printed_digits(self):
        self.assertEqual(peak(POINTS, MN, 2.90716)[0], 9.4)
        with self.assertRaisesRegex(StudyError, "not the greatest"):
            peak(POINTS, MN, 2.90714)
        with self.assertRaisesRegex(StudyError, "not the greatest"):
            peak(POINTS, MN, 2.381942)

    def test_short_or_garbled_points_fail(self):
        cases = ((POINTS[:2], MN), (POINTS, MN[:2]), (POINTS + [3.0], MN + [1.6]),
                 ([1.8, math.nan, 2.9], MN), (POINTS, [0.9, 1.2, math.inf]))
        for points, mn in cases:
            with self.subTest(points=points, mn=mn), self.assertRaises(StudyError):
                peak(points, mn, 2.907181)
        with self.assertRaises(StudyError):
            peak(POINTS, MN, math.nan)


class Slope(unittest.TestCase):
    def test_between_the_least_and_greatest_factor(self):
        rows = [(0.5, 2.0), (1.0, 2.6), (2.0, 5.0)]
        self.assertEqual(slope(rows), (0.5, 2.0, 2.0))
        self.assertEqual(slope(rows[::-1]), (0.5, 2.0, 2.0))
        self.assertEqual(slope([(2.0, 1.0), (0.5, 4.0)]), (0.5, 2.0, -2.0))

    def test_one_factor_or_unfinite_value_fails(self):
        for rows in ([(1.0, 2.6)], [(1.0, 2.6), (1.0, 2.7)], [], [(0.5, 2.0), (2.0, math.nan)]):
            with self.subTest(rows=rows), self.assertRaises(StudyError):
                slope(rows)


# 0.625 mA per unit of factor passes 5 mA at exactly 8 times
def linear(factor):
    return 0.625 * factor


class Crossing(unittest.TestCase):
    def test_bracket_closes_on_the_crossing(self):
        asked = []

        def measure(factor):
            asked.append(factor)
            return linear(factor)

        low, at_low, high, at_high = crossing(measure)
        self.assertLess(low, 8.0)
        self.assertGreater(high, 8.0)
        self.assertEqual(high - low, 15 / 4096)
        self.assertLess(at_low, 5.0)
        self.assertGreaterEqual(at_high, 5.0)
        self.assertEqual(asked[:3], [1.0, 16.0, 8.5])
        self.assertEqual(len(asked), 14)

    # 8.5 times is the first middle, and 5 mA there counts as passed
    def test_just_below_and_just_above(self):
        width = 15 / 4096
        for at_middle, bracket in ((5.0, (8.5 - width, 8.5)), (4.9999, (8.5, 8.5 + width))):
            def measure(factor):
                return at_middle if factor == 8.5 else (6.0 if factor > 8.5 else 4.0)

            with self.subTest(at_middle=at_middle):
                low, _, high, _ = crossing(measure)
                self.assertEqual((low, high), bracket)

    def test_widest_end(self):
        with self.assertRaisesRegex(StudyError, "4.9999 mA at 16 times, short of 5 mA"):
            crossing(lambda factor: 4.9999 if factor >= 16 else 1.0)
        self.assertEqual(crossing(lambda factor: 5.0 if factor >= 16 else 1.0)[2], 16.0)

    def test_narrowest_end(self):
        with self.assertRaisesRegex(StudyError, "already 5.0000 mA at 1 times"):
            crossing(lambda factor: 5.0 if factor <= 1 else 6.0)
        self.assertEqual(crossing(lambda factor: 4.9999 if factor <= 1 else 6.0)[0], 1.0)

    def test_step_count(self):
        for steps in (0, 1, 5):
            asked = []

            def measure(factor):
                asked.append(factor)
                return linear(factor)

            with self.subTest(steps=steps):
                low, _, high, _ = crossing(measure, steps=steps)
                self.assertEqual(len(asked), 2 + steps)
                self.assertEqual(high - low, 15 / 2 ** steps)

    def test_unfinite_current_fails(self):
        for value in (math.nan, math.inf):
            with self.subTest(value=value), self.assertRaisesRegex(StudyError, "iq_ma at 8.5 times"):
                crossing(lambda factor: value if factor == 8.5 else linear(factor))


class Main(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        self.source = self.fake.root / "source"
        self.source.mkdir()
        (self.source / "line_driver.spice").write_text("* top\n")
        (self.source / "iq_control.spice").write_text(CELL)

    def main(self, *options):
        printed = io.StringIO()
        code = None
        with contextlib.redirect_stdout(printed):
            try:
                iq_control.main(["--netlist", str(self.source), "--out", str(self.fake.root / "out"),
                                 "--jobs", "2", *options])
            except SystemExit as caught:
                code = caught.code
        return code, printed.getvalue()

    def test_no_width_reaches_the_target(self):
        for factor in ("x0.5", "x2", "x1.000000", "x16.000000"):
            self.fake.prints(factor, PRINTOUT)
        code, printed = self.main("0.5", "2")
        self.assertIn("iq_control: iq_ma is 2.9072 mA at 16 times, short of 5 mA", code)
        lines = printed.splitlines()
        self.assertEqual(lines[0], "tt: mos_tt, res_typ, cap_typ, 27 C, 3.3 V")
        self.assertEqual(lines[2], "  0.50   119    13      1.838      2.382      2.907    2.907    9.4"
                                   "    1.489")
        self.assertEqual(lines[3], "  2.00   476    52      1.838      2.382      2.907    2.907    9.4"
                                   "    1.489")
        self.assertEqual(lines[4], "slope of iq_ma from 0.5 to 2 times: 0.0000 mA per unit of width factor")
        self.assertEqual(len(lines), 5)

    # the fake ngspice answers by folder, so the folders of the crossing are found by a dry bisection
    def test_width_that_reaches_the_target(self):
        for factor in ("x0.5", "x2"):
            self.fake.prints(factor, PRINTOUT)

        def answer(factor):
            iq_ma = 5.2 if factor >= 8.5 else 4.9
            self.fake.prints(f"x{factor:.6f}", PRINTOUT.replace("2.907181e+00", f"{iq_ma:e}")
                             .replace("2.907180e+00", f"{iq_ma:e}"))
            return iq_ma

        iq_control.crossing(answer)
        code, printed = self.main("0.5", "2")
        self.assertEqual(code, None)
        self.assertEqual(printed.splitlines()[-2:], [
            "iq_ma reaches 5 mA at 8.5000 times: M7 2023 fingers, M14 221 fingers, 5.2000 mA",
            "iq_ma stays below 5 mA at 8.4963 times: M7 2022 fingers, M14 221 fingers, 4.9000 mA"])

    def test_failed_crossing_run(self):
        for factor in ("x0.5", "x2", "x1.000000"):
            self.fake.prints(factor, PRINTOUT)
        code, _ = self.main("0.5", "2")
        self.assertIn("iq_control: M7 and M14 at 16 times: ngspice in ", code)

    def test_failed_sweep_run(self):
        self.fake.prints("x0.5", PRINTOUT)
        self.fake.prints("x2", two_points())
        code, printed = self.main("0.5", "2")
        self.assertIn("iq_control: M7 and M14 at 2 times: ngspice in ", code)
        self.assertEqual(printed, "")

    def test_one_factor_has_no_slope(self):
        self.fake.prints("x1", PRINTOUT)
        code, _ = self.main("1")
        self.assertEqual(code, "iq_control: a slope needs two different width factors")

    def test_cell_without_m14(self):
        (self.source / "iq_control.spice").write_text(CELL.replace("XM14_", "XM15_"))
        code, _ = self.main("0.5", "2")
        self.assertIn("iq_control: ", code)
        self.assertIn("holds XM7 of XM7, XM14", code)

    def test_factor_that_is_not_positive(self):
        for factor in ("0", "-1", "nan"):
            with self.subTest(factor=factor), contextlib.redirect_stderr(io.StringIO()):
                code, _ = self.main("0.5", factor)
                self.assertEqual(code, 2)


if __name__ == "__main__":
    unittest.main()
