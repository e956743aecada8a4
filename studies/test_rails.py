import contextlib
import io
import unittest

import rails
from rails import COUNTS, CORNERS, RunFailed, corner_rows
from test_tt_iq import FakeNgspice
from tt_iq import read_figures

# what ngspice-45 printed for benches/rails.sp on the hand-sized candidate at ff, trimmed
PRINTOUT = """
Circuit: * rails at ff

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1
point: ibias 5.6 uA
 Reference value :  1.80000e+00
No. of Data Rows : 361
supply_vss_ma = 1.546896e+00
supply_falling_ma = 2.131969e+00
crowbar_falling_ma = 1.200579e+00
No. of Data Rows : 361
supply_vdd_ma = 3.356888e+01
supply_rising_ma = 3.356888e+01
crowbar_rising_ma = 1.717913e+00
Reset re-loads circuit * rails at ff
No. of Data Rows : 1
point: ibias 7.5 uA
No. of Data Rows : 361
supply_vss_ma = 2.022184e+00
supply_falling_ma = 2.804864e+00
crowbar_falling_ma = 1.563314e+00
No. of Data Rows : 361
supply_vdd_ma = 3.443097e+01
supply_rising_ma = 3.443097e+01
crowbar_rising_ma = 2.165032e+00
Reset re-loads circuit * rails at ff
No. of Data Rows : 1
point: ibias 9.4 uA
No. of Data Rows : 361
supply_vss_ma = 2.488890e+00
supply_falling_ma = 3.470887e+00
crowbar_falling_ma = 1.920441e+00
No. of Data Rows : 361
supply_vdd_ma = 3.497188e+01
supply_rising_ma = 3.497188e+01
crowbar_rising_ma = 2.587034e+00
rail_supply_ma = 3.497190e+01
rail_crowbar_ma = 2.587030e+00
"""

# supply at vss and vdd, greatest supply on the falling and rising half, greatest crowbar on each
QUIET = (1.0, 30.0, 2.0, 30.0, 1.0, 1.5)


def printout(points):
    lines = ["Circuit: * rails", ""]
    for ibias, point in zip(rails.IBIAS_UA, points):
        lines.append(f"point: ibias {ibias} uA")
        lines += [f"{name} = {value:e}" for name, value in zip(rails.POINT_FIGURES, point)]
    supply = max(max(point[2], point[3]) for point in points)
    crowbar = max(max(point[4], point[5]) for point in points)
    lines += [f"rail_supply_ma = {supply:e}", f"rail_crowbar_ma = {crowbar:e}", ""]
    return "\n".join(lines)


# a point of QUIET with some of its figures replaced
def point(**figures):
    values = dict(zip(rails.POINT_FIGURES, QUIET))
    values.update({f"{name}_ma": value for name, value in figures.items()})
    return tuple(values[name] for name in rails.POINT_FIGURES)


def read(text, corner="ff"):
    return corner_rows(corner, text, read_figures(text, 0, corner, COUNTS), corner)


class CornerRows(unittest.TestCase):
    def test_printout_of_ff(self):
        rows = read(PRINTOUT)
        self.assertEqual([row[1] for row in rows], ["5.6", "7.5", "9.4"])
        self.assertEqual(rows[2], ("ff", "9.4", 2.48889, 34.97188, 34.97188, 2.587034))

    def test_greatest_of_either_half(self):
        rows = read(printout([point(supply_falling=31.0, crowbar_rising=4.0),
                              point(supply_rising=32.0, crowbar_falling=5.0), point()]))
        self.assertEqual([row[4:] for row in rows], [(31.0, 4.0), (32.0, 5.0), (30.0, 1.5)])

    def test_rail_figure_off_its_points(self):
        text = PRINTOUT.replace("rail_crowbar_ma = 2.587030e+00", "rail_crowbar_ma = 1.920441e+00")
        with self.assertRaisesRegex(RunFailed, "rail_crowbar_ma = 1.920441, but its points reach 2.587034"):
            read(text)

    def test_points_out_of_order(self):
        text = PRINTOUT.replace("ibias 5.6 uA", "ibias 9.9 uA")
        with self.assertRaisesRegex(RunFailed, "ran ibias 9.9, 7.5, 9.4, not 5.6, 7.5, 9.4 uA"):
            read(text)

    def test_values_that_are_not_finite(self):
        for value in ("nan", "-nan", "inf", "3.4O9", "high", ""):
            with self.subTest(value=value):
                text = PRINTOUT.replace("crowbar_rising_ma = 2.165032e+00", f"crowbar_rising_ma = {value}")
                with self.assertRaises(RunFailed):
                    read(text)

    def test_missing_or_short(self):
        cases = {
            "a missing value": PRINTOUT.replace("crowbar_falling_ma = 1.563314e+00\n", ""),
            "no rail figure": PRINTOUT.replace("rail_supply_ma = 3.497190e+01\n", ""),
            "two points": PRINTOUT.partition("point: ibias 9.4 uA")[0]
            + "rail_supply_ma = 3.443097e+01\nrail_crowbar_ma = 2.165032e+00\n",
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                with self.assertRaises(RunFailed):
                    read(text)


class Study(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        self.netlist = self.fake.root / "netlist"
        self.netlist.mkdir()
        (self.netlist / "line_driver.spice").write_text("")

    def prints(self, points=None):
        for corner in CORNERS:
            self.fake.prints(corner, printout((points or {}).get(corner, [point()] * 3)))

    def main(self, *options):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            rails.main(["--netlist", str(self.netlist), "--out", str(self.fake.root / "out"),
                        "--jobs", "2", *options])
        return printed.getvalue().splitlines()

    def test_table(self):
        self.prints({"ss": [point(supply_vss=1.25), point(), point()]})
        lines = self.main()
        self.assertEqual(len(lines), 2 + 3 * len(CORNERS))
        self.assertEqual(lines[4].split(), ["ss", "5.6", "1.250", "30.000", "30.000", "1.500"])
        self.assertEqual(
            lines[-1], "greatest supply 30.000 mA at tt, 5.6 uA, greatest crowbar 1.500 mA at tt, 5.6 uA, "
            "within the 15 mA limit")

    def test_greatest_across_corners(self):
        first, last = list(CORNERS)[0], list(CORNERS)[-1]
        for supply_corner, crowbar_corner in ((first, last), (last, first)):
            with self.subTest(supply=supply_corner, crowbar=crowbar_corner):
                self.prints({supply_corner: [point(supply_rising=41.0), point(), point()],
                             crowbar_corner: [point(), point(), point(crowbar_falling=9.0)]})
                self.assertEqual(
                    self.main()[-1],
                    f"greatest supply 41.000 mA at {supply_corner}, 5.6 uA, "
                    f"greatest crowbar 9.000 mA at {crowbar_corner}, 9.4 uA, within the 15 mA limit")

    def test_greatest_across_ibias(self):
        for supply_index, crowbar_index in ((0, 2), (2, 0)):
            with self.subTest(supply=supply_index, crowbar=crowbar_index):
                points = [point()] * 3
                points[supply_index] = point(supply_falling=42.0)
                points[crowbar_index] = point(crowbar_rising=8.0)
                self.prints({"ss": points})
                self.assertEqual(
                    self.main()[-1],
                    f"greatest supply 42.000 mA at ss, {rails.IBIAS_UA[supply_index]} uA, "
                    f"greatest crowbar 8.000 mA at ss, {rails.IBIAS_UA[crowbar_index]} uA, "
                    f"within the 15 mA limit")

    # the study passes either way, and only its last line tells the limit
    def test_crowbar_about_the_limit(self):
        for crowbar, verdict in ((15.001, "over"), (14.999, "within")):
            with self.subTest(crowbar=crowbar):
                self.prints({"ff": [point(), point(), point(crowbar_rising=crowbar)]})
                self.assertTrue(self.main()[-1].endswith(
                    f"greatest crowbar {crowbar:.3f} mA at ff, 9.4 uA, {verdict} the 15 mA limit"))

    def test_limit_option(self):
        self.prints({"ff": [point(), point(), point(crowbar_rising=15.001)]})
        self.assertTrue(self.main("--limit-ma", "20")[-1].endswith("within the 20 mA limit"))

    def test_failed_run_fails_the_study(self):
        good = printout([point()] * 3)
        cases = {
            "a missing value": good.replace("supply_vdd_ma = 3.000000e+01\n", "", 1),
            "a nan": good.replace("crowbar_rising_ma = 1.500000e+00", "crowbar_rising_ma = nan", 1),
            "text": good.replace("supply_vss_ma = 1.000000e+00", "supply_vss_ma = low", 1),
            "two points": good.partition("point: ibias 9.4 uA")[0]
            + "rail_supply_ma = 3.000000e+01\nrail_crowbar_ma = 1.500000e+00\n",
            "an error line": good + "Error: the rising sweep stops short of vdd\n",
            "an abort": good + "dc simulation(s) aborted\n",
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                self.prints()
                self.fake.prints("ss_cold", text)
                with self.assertRaises(SystemExit) as caught:
                    self.main()
                self.assertIn("rails: ss_cold: ngspice in ", str(caught.exception.code))

    def test_missing_netlist(self):
        (self.netlist / "line_driver.spice").unlink()
        with self.assertRaises(SystemExit) as caught:
            self.main()
        self.assertIn("line_driver.spice does not exist", str(caught.exception.code))


if __name__ == "__main__":
    unittest.main()
