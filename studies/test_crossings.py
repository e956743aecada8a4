import contextlib
import io
import unittest
from unittest import mock

import crossings
from crossings import BENCHES, CORNERS, COUNTS, IBIAS_UA, LOOPS, POINTS, RunFailed, ac_rows, loop_rows
from test_tt_iq import FakeNgspice
from tt_iq import LOOP_PEAK_V, read_figures

# what ngspice-45 printed for benches/loop_n.sp on the committed netlist of a12344b at ss_bcs,
# trimmed
LOOP_N_PRINTOUT = """
Circuit: * loop_n at ss_bcs

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 1001
ugf                 =  4.780877e+07
ugf_deg             =  -1.124436e+02
p2                  =  8.535016e+07
point: ibias 5.6 uA, vin at vmid + -0.5 V (input)
pm_deg = 6.755640e+01
ugf_mhz = 4.780877e+01
p2_mhz = 8.535016e+01
Reset re-loads circuit * loop_n at ss_bcs
point: ibias 7.5 uA, vin at vmid + -0.5 V (input)
pm_deg = 6.851680e+01
ugf_mhz = 5.688136e+01
p2_mhz = 1.050123e+02
Reset re-loads circuit * loop_n at ss_bcs
point: ibias 9.4 uA, vin at vmid + -0.5 V (input)
pm_deg = 6.971010e+01
ugf_mhz = 6.369141e+01
p2_mhz = 1.219001e+02
Reset re-loads circuit * loop_n at ss_bcs
No. of Data Rows : 36
shift_out           =  -5.472084e-01
point: ibias 5.6 uA, vin at vmid + -0.547208 V (output)
pm_deg = 6.684400e+01
ugf_mhz = 4.790063e+01
p2_mhz = 8.361821e+01
Reset re-loads circuit * loop_n at ss_bcs
shift_out           =  -5.402051e-01
point: ibias 7.5 uA, vin at vmid + -0.540205 V (output)
pm_deg = 6.811530e+01
ugf_mhz = 5.693260e+01
p2_mhz = 1.037575e+02
Reset re-loads circuit * loop_n at ss_bcs
shift_out           =  -5.357537e-01
ugf                 =  6.369955e+07
ugf_deg             =  -1.105854e+02
p2                  =  1.209162e+08
point: ibias 9.4 uA, vin at vmid + -0.535754 V (output)
pm_deg = 6.941460e+01
ugf_mhz = 6.369955e+01
p2_mhz = 1.209162e+02
"""

# the same for benches/ac.sp
AC_PRINTOUT = """
Circuit: * ac at ss_bcs

No. of Data Rows : 501
f3db                =  6.989983e+07
point: ibias 5.6 uA
f3db_mhz = 6.989983e+01
peak_db = 1.618204e-02
Reset re-loads circuit * ac at ss_bcs
f3db                =  9.935714e+07
point: ibias 7.5 uA
f3db_mhz = 9.935714e+01
peak_db = 1.446432e-02
Reset re-loads circuit * ac at ss_bcs
f3db                =  1.703454e+08
point: ibias 9.4 uA
f3db_mhz = 1.703454e+02
peak_db = 1.318956e-02
"""

# pm, ugf and p2 of a loop point, and f3db and peak of an ac point, all within the limits
LOOP_POINT = (75.0, 50.0, 150.0)
AC_POINT = (150.0, 0.02)

LIMITS_TEXT = """
[[spec]]
name = "bw_3db"
figure = "ac.f3db_mhz"
min = {bw}

[[spec]]
name = "pm_loop_n"
figure = "loop_n.pm_deg"
min = {pm}

[[spec]]
name = "pm_loop_p"
figure = "loop_p.pm_deg"
min = {pm}
"""


# a loop printout with some of its six points replaced, given by index as (pm, ugf, p2); the
# output point lies 7 % past the input point
def loop_printout(bench, points=None, order=POINTS):
    lines = [f"Circuit: * {bench}", ""]
    index = 0
    for point in order:
        shift = LOOP_PEAK_V[bench] * (1.07 if point == "output" else 1)
        for ibias in IBIAS_UA:
            pm, ugf, p2 = (points or {}).get(index, LOOP_POINT)
            if point == "output":
                lines.append(f"shift_out = {shift:e}")
            lines += [f"point: ibias {ibias} uA, vin at vmid + {shift:g} V ({point})",
                      f"pm_deg = {pm:e}", f"ugf_mhz = {ugf:e}", f"p2_mhz = {p2:e}"]
            index += 1
    return "\n".join(lines + [""])


def ac_printout(points=None):
    lines = ["Circuit: * ac", ""]
    for index, ibias in enumerate(IBIAS_UA):
        f3db, peak = (points or {}).get(index, AC_POINT)
        lines += [f"point: ibias {ibias} uA", f"f3db_mhz = {f3db:e}", f"peak_db = {peak:e}"]
    return "\n".join(lines + [""])


def read_loop(text, bench="loop_n"):
    return loop_rows("ss_bcs", bench, text, read_figures(text, 0, bench, COUNTS[bench]), bench)


def read_ac(text):
    return ac_rows("ss_bcs", text, read_figures(text, 0, "ac", COUNTS["ac"]), "ac")


class Rows(unittest.TestCase):
    def test_printout_of_loop_n(self):
        rows = read_loop(LOOP_N_PRINTOUT)
        self.assertEqual([row[2:4] for row in rows],
                         [("vin = vmid - 0.5 V", "5.6"), ("vin = vmid - 0.5 V", "7.5"),
                          ("vin = vmid - 0.5 V", "9.4"), ("vout = vmid - 0.5 V", "5.6"),
                          ("vout = vmid - 0.5 V", "7.5"), ("vout = vmid - 0.5 V", "9.4")])
        self.assertEqual(rows[5], ("ss_bcs", "loop_n", "vout = vmid - 0.5 V", "9.4", 69.4146, 63.69955,
                                   120.9162, -0.535754))
        self.assertEqual([row[7] for row in rows[:3]], [-0.5] * 3)

    def test_printout_of_ac(self):
        rows = read_ac(AC_PRINTOUT)
        self.assertEqual(rows[0], ("ss_bcs", "5.6", 69.89983, 0.01618204))
        self.assertEqual([row[1] for row in rows], list(IBIAS_UA))

    def test_points_of_loop_p(self):
        rows = read_loop(loop_printout("loop_p"), "loop_p")
        self.assertEqual((rows[2][2], rows[2][7]), ("vin = vmid + 0.5 V", 0.5))
        self.assertEqual((rows[3][2], rows[3][7]), ("vout = vmid + 0.5 V", 0.535))

    def test_points_of_the_other_loop(self):
        said = "input point at 5.6 uA with vin at vmid \\+ -0.5 V, not vmid \\+ 0.5 V"
        with self.assertRaisesRegex(RunFailed, said):
            read_loop(loop_printout("loop_n"), "loop_p")

    def test_points_out_of_order(self):
        cases = {
            "an ibias twice": LOOP_N_PRINTOUT.replace("ibias 7.5 uA, vin at vmid + -0.5 V (input)",
                                                      "ibias 9.4 uA, vin at vmid + -0.5 V (input)"),
            "output first": loop_printout("loop_n", order=POINTS[::-1]),
            "input twice": loop_printout("loop_n", order=("input", "input")),
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                with self.assertRaisesRegex(RunFailed, "not the 6 points of loop_n"):
                    read_loop(text)
        with self.assertRaisesRegex(RunFailed, "ran ibias 9.9, 7.5, 9.4, not 5.6, 7.5, 9.4 uA"):
            read_ac(AC_PRINTOUT.replace("ibias 5.6 uA", "ibias 9.9 uA"))

    def test_point_line_missing_or_garbled(self):
        line = "point: ibias 7.5 uA, vin at vmid + -0.540205 V (output)"
        cases = {
            "missing input": ("point: ibias 7.5 uA, vin at vmid + -0.5 V (input)", "",
                              "ran 5.6 uA at input, 9.4 uA at input, 5.6 uA at output, 7.5 uA at output, "
                              "9.4 uA at output, not the 6"),
            "missing output": (line, "", "ran output points at vin = vmid \\+ -0.547208, -0.535754 V, where "
                               "its dc search found -0.547208, -0.540205, -0.535754"),
            "the form before": (line, "point: ibias 7.5 uA, vin at vmid + -0.540205 V", "not a point of loop_n"),
            "garbled vin": (line, line.replace("-0.540205", "-0.54O205"), "not a point of loop_n"),
            "no vin": (line, line.replace("-0.540205", "nan"), "not a point of loop_n"),
            "unknown point": (line, line.replace("(output)", "(peak)"), "not a point of loop_n"),
            "vin not the one found": (line, line.replace("-0.540205", "-0.55"), "where its dc search found"),
        }
        for case, (old, new, said) in cases.items():
            with self.subTest(case=case):
                with self.assertRaisesRegex(RunFailed, said):
                    read_loop(LOOP_N_PRINTOUT.replace(old + "\n", new + "\n" if new else ""))

    def test_values_that_are_not_finite(self):
        for value in ("nan", "-inf", "5.2g30e+01", "failed", ""):
            with self.subTest(value=value):
                with self.assertRaises(RunFailed):
                    read_loop(LOOP_N_PRINTOUT.replace("pm_deg = 6.811530e+01", f"pm_deg = {value}"))
                with self.assertRaises(RunFailed):
                    read_ac(AC_PRINTOUT.replace("f3db_mhz = 9.935714e+01", f"f3db_mhz = {value}"))

    def test_missing_or_extra(self):
        cases = {
            "loop_n": [LOOP_N_PRINTOUT.replace("ugf_mhz = 5.693260e+01\n", ""),
                       LOOP_N_PRINTOUT + "p2_mhz = 1.805974e+02\n",
                       LOOP_N_PRINTOUT.partition("point: ibias 9.4 uA, vin at vmid + -0.535754 V")[0]],
            "ac": [AC_PRINTOUT.replace("peak_db = 1.446432e-02\n", ""),
                   AC_PRINTOUT.partition("point: ibias 9.4 uA")[0]],
        }
        for bench, texts in cases.items():
            for text in texts:
                with self.subTest(bench=bench, text=text[-40:]):
                    with self.assertRaisesRegex(RunFailed, "printed [0-9]+ values of"):
                        read_loop(text) if bench == "loop_n" else read_ac(text)


class SpecLimits(unittest.TestCase):
    def test_limits_of_the_repository(self):
        pm, bw, problem = crossings.spec_limits(crossings.LIMITS)
        self.assertIsNone(problem)
        self.assertGreater(pm, 0)
        self.assertGreater(bw, 0)

    def test_stricter_loop_is_taken(self):
        fake = FakeNgspice(self)
        path = fake.root / "limits.toml"
        path.write_text(LIMITS_TEXT.format(pm=60, bw=100).replace("min = 60", "min = 65", 1))
        self.assertEqual(crossings.spec_limits(path), (65.0, 100.0, None))

    def test_unreadable_file(self):
        fake = FakeNgspice(self)
        cases = {"missing": None, "garbled": "[[spec]\nname = ", "no bw_3db row": "[[spec]]\nname = \"iq\"\n"}
        for case, text in cases.items():
            with self.subTest(case=case):
                path = fake.root / f"{case}.toml"
                if text is not None:
                    path.write_text(text)
                pm, bw, problem = crossings.spec_limits(path)
                self.assertEqual((pm, bw), (crossings.PM_LIMIT_DEG, crossings.BW_LIMIT_MHZ))
                self.assertIn(f"{case}.toml could not be read", problem)


class Study(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        self.netlist = self.fake.root / "netlist"
        self.netlist.mkdir()
        (self.netlist / "line_driver.spice").write_text("")
        self.out = self.fake.root / "out"
        self.limits(pm=60, bw=100)

    def limits(self, **values):
        path = self.fake.root / "limits.toml"
        path.write_text(LIMITS_TEXT.format(**values))
        patch = mock.patch.object(crossings, "LIMITS", path)
        patch.start()
        self.addCleanup(patch.stop)

    # loops maps (corner, bench) to the changed points of that run, and closed maps a corner
    # to the changed points of its ac run
    def prints(self, loops=None, closed=None):
        for corner in CORNERS:
            for bench in LOOPS:
                self.fake.prints(f"{corner}_{bench}", loop_printout(bench, (loops or {}).get((corner, bench))))
            self.fake.prints(f"{corner}_ac", ac_printout((closed or {}).get(corner)))

    def main(self, *options):
        printed, warned = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(warned):
            crossings.main(["--netlist", str(self.netlist), "--out", str(self.out), "--jobs", "3", *options])
        self.warned = warned.getvalue()
        return printed.getvalue().splitlines()

    def test_table(self):
        self.prints({("ff_wcs", "loop_p"): {4: (70.5, 101.25, 199.75)}}, {"ss_cold": {2: (111.5, 0.01)}})
        lines = self.main()
        per_corner = 2 + 12 + 1 + 3 + 1
        self.assertEqual(len(lines), per_corner * len(CORNERS) + 1)
        self.assertEqual(lines[per_corner], "ff_wcs: mos_ff, res_wcs, cap_wcs, -40 C, 3.6 V")
        self.assertEqual(lines[per_corner + 1].split(),
                         ["bench", "point", "ibias", "uA", "pm", "deg", "ugf", "MHz", "p2", "MHz", "vin-vmid", "V"])
        self.assertEqual(lines[per_corner + 4].split(),
                         ["loop_n", "vin", "=", "vmid", "-", "0.5", "V", "9.4", "75.000", "50.000", "150.000",
                          "-0.5000"])
        self.assertEqual(lines[per_corner + 12].split(),
                         ["loop_p", "vout", "=", "vmid", "+", "0.5", "V", "7.5", "70.500", "101.250", "199.750",
                          "+0.5350"])
        self.assertEqual(lines[2 * per_corner + 17].split(), ["ac", "vin", "=", "vmid", "9.4", "111.500", "0.010"])
        self.assertEqual(
            lines[-1], "least loop_n pm 75.000 deg at ss_bcs, vin = vmid - 0.5 V, 5.6 uA, "
            "least loop_p pm 70.500 deg at ff_wcs, vout = vmid + 0.5 V, 7.5 uA, "
            "least f3db 111.500 MHz at ss_cold, 9.4 uA, 0 of 45 figures below the 60 deg and 100 MHz limits")
        self.assertEqual((self.out / "summary.txt").read_text().splitlines(), lines)
        self.assertEqual(self.warned, "")

    # a miss is told in the last line and on its row, and the study still passes
    def test_just_past_the_limits(self):
        cases = {
            "just past": (59.99, 99.9, "2 of 45 figures below"),
            "on the limits": (60.0, 100.0, "0 of 45 figures below"),
        }
        for case, (pm, f3db, count) in cases.items():
            with self.subTest(case=case):
                self.prints({("ff_wcs", "loop_n"): {5: (pm, 90.0, 180.0)}}, {"ss_bcs": {0: (f3db, 0.02)}})
                lines = self.main()
                self.assertIn(f"least loop_n pm {pm:.3f} deg at ff_wcs, vout = vmid - 0.5 V, 9.4 uA", lines[-1])
                self.assertIn(f"least f3db {f3db:.3f} MHz at ss_bcs, 5.6 uA", lines[-1])
                self.assertTrue(lines[-1].endswith(f"{count} the 60 deg and 100 MHz limits"))
                marked = [line for line in lines[:-1] if "below" in line]
                if pm < 60:
                    self.assertEqual(marked, [lines[15], lines[26]])
                    self.assertTrue(marked[0].startswith("ac ") and marked[0].endswith("f3db below 100 MHz"))
                    self.assertEqual(marked[1].split()[:8], ["loop_n", "vout", "=", "vmid", "-", "0.5", "V", "9.4"])
                    self.assertTrue(marked[1].endswith("pm below 60 deg"))
                else:
                    self.assertEqual(marked, [])

    def test_least_in_either_order(self):
        first, last = list(CORNERS)[0], list(CORNERS)[-1]
        for low, high in ((first, last), (last, first)):
            with self.subTest(low=low, high=high):
                self.prints({(low, "loop_n"): {1: (61.0, 50.0, 150.0)}, (high, "loop_n"): {4: (62.0, 50.0, 150.0)},
                             (high, "loop_p"): {0: (63.0, 50.0, 150.0)}, (low, "loop_p"): {3: (64.0, 50.0, 150.0)}},
                            {low: {2: (101.0, 0.0)}, high: {1: (102.0, 0.0)}})
                self.assertEqual(
                    self.main()[-1],
                    f"least loop_n pm 61.000 deg at {low}, vin = vmid - 0.5 V, 7.5 uA, "
                    f"least loop_p pm 63.000 deg at {high}, vin = vmid + 0.5 V, 5.6 uA, "
                    f"least f3db 101.000 MHz at {low}, 9.4 uA, 0 of 45 figures below the 60 deg and 100 MHz limits")

    def test_least_across_points(self):
        for input_pm, output_pm in ((55.0, 58.0), (58.0, 55.0)):
            with self.subTest(input_pm=input_pm, output_pm=output_pm):
                self.prints({("ss_cold", "loop_p"): {2: (input_pm, 30.0, 200.0), 5: (output_pm, 140.0, 210.0)}},
                            {"ss_cold": {0: (95.0, 0.0), 2: (90.0, 0.0)}})
                where = "vin = vmid + 0.5 V, 9.4 uA" if input_pm < output_pm else "vout = vmid + 0.5 V, 9.4 uA"
                line = self.main()[-1]
                self.assertIn(f"least loop_p pm 55.000 deg at ss_cold, {where}", line)
                self.assertIn("least f3db 90.000 MHz at ss_cold, 9.4 uA, 4 of 45 figures below", line)

    def test_limits_from_the_specification(self):
        self.limits(pm=65, bw=120)
        self.prints({("ss_bcs", "loop_n"): {0: (64.9, 50.0, 150.0)}}, {"ff_wcs": {1: (119.0, 0.0)}})
        self.assertTrue(self.main()[-1].endswith("2 of 45 figures below the 65 deg and 120 MHz limits"))

    def test_limit_options(self):
        self.prints()
        line = self.main("--pm-limit", "80", "--bw-limit", "200")[-1]
        self.assertTrue(line.endswith("45 of 45 figures below the 80 deg and 200 MHz limits"))

    def test_help_names_the_source(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), self.assertRaises(SystemExit):
            crossings.main(["--help"])
        text = " ".join(printed.getvalue().split())
        self.assertIn("default 60, taken from the pm_loop_n and pm_loop_p rows of", text)
        self.assertIn("default 100, taken from the bw_3db row of", text)

    def test_built_in_limits_are_named(self):
        crossings.LIMITS.unlink()
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), self.assertRaises(SystemExit):
            crossings.main(["--help"])
        self.assertIn("default 60, built in, as", " ".join(printed.getvalue().split()))

        self.prints()
        self.assertTrue(self.main()[-1].endswith("the 60 deg and 100 MHz limits"))
        self.assertIn("crossings: limits built in, as ", self.warned)
        self.main("--pm-limit", "60", "--bw-limit", "100")
        self.assertEqual(self.warned, "")

    def test_failed_run_fails_the_study(self):
        good = loop_printout("loop_p")
        cases = {
            "a garbled value": good.replace("ugf_mhz = 5.000000e+01", "ugf_mhz = 5.0O0000e+01", 1),
            "a nan": good.replace("pm_deg = 7.500000e+01", "pm_deg = nan", 1),
            "a missing value": good.replace("p2_mhz = 1.500000e+02\n", "", 1),
            "a point short": good.rpartition("point: ")[0],
            "a garbled point": good.replace("V (output)", "V (outptu)", 1),
            "an error line": good + "Error: measure  ugf  when(WHEN) : out of interval\n",
            "an abort": good + "ac simulation(s) aborted\n",
            "no printout": None,
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                self.prints()
                (self.out / "summary.txt").parent.mkdir(parents=True, exist_ok=True)
                (self.out / "summary.txt").write_text("an earlier run\n")
                if text is None:
                    (self.fake.printouts / "ss_cold_loop_p").unlink()
                else:
                    self.fake.prints("ss_cold_loop_p", text)
                with self.assertRaises(SystemExit) as caught:
                    self.main()
                self.assertIn("crossings: ss_cold loop_p: ngspice in ", str(caught.exception.code))
                self.assertFalse((self.out / "summary.txt").exists())

    def test_exit_code_of_ngspice(self):
        self.prints()
        with mock.patch.dict("os.environ", FAKE_CODE="2"), self.assertRaises(SystemExit) as caught:
            self.main()
        self.assertIn("exited with 2", str(caught.exception.code))

    def test_run_folders(self):
        self.prints()
        self.main()
        for corner in CORNERS:
            for bench in BENCHES:
                deck = (self.out / f"{corner}_{bench}/run.sp").read_text().splitlines()
                self.assertEqual(deck[0], f"* {bench} at {corner}")
                self.assertTrue(deck[1].endswith(f"cornerMOShv.lib {CORNERS[corner][0]}"))

    def test_missing_netlist(self):
        (self.netlist / "line_driver.spice").unlink()
        with self.assertRaises(SystemExit) as caught:
            self.main()
        self.assertIn("line_driver.spice does not exist", str(caught.exception.code))


if __name__ == "__main__":
    unittest.main()
