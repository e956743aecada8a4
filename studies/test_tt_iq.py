import os
import re
import stat
import tempfile
import time
import unittest
from pathlib import Path
from unittest import mock

import tt_iq
from tt_iq import LOOP_PEAK_V, ROOT, RunFailed, loop_points, read_figures, run_each, run_iq

# what ngspice-45 printed for benches/iq.sp at tt, trimmed
PRINTOUT = """
Note: No compatibility mode selected!

Circuit: * iq at tt

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
point: ibias 5.6 uA
iq_point_ma = 1.837813e+00
mc1_overdrive_v = 1.700778e+00
mc2_overdrive_v = 1.830093e+00
mn_ma = 9.776380e-01
mp_ma = 9.877469e-01
Reset re-loads circuit * iq at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  0.00000e+00
No. of Data Rows : 1
point: ibias 7.5 uA
iq_point_ma = 2.381942e+00
mc1_overdrive_v = 1.670021e+00
mc2_overdrive_v = 1.802695e+00
mn_ma = 1.242290e+00
mp_ma = 1.247645e+00
Reset re-loads circuit * iq at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
point: ibias 9.4 uA
iq_point_ma = 2.907181e+00
mc1_overdrive_v = 1.644782e+00
mc2_overdrive_v = 1.780123e+00
mn_ma = 1.488662e+00
mp_ma = 1.489649e+00
iq_ma = 2.907180e+00
Note: Simulation executed from .control section

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

COUNTS = {"iq_point_ma": 3, "iq_ma": 1}


# the printout with its last point cut off, as after a failed op at 9.4 uA
def two_points():
    return PRINTOUT.partition("point: ibias 9.4 uA")[0] + "iq_ma = 2.381942e+00\n"


# an ngspice on PATH that prints the file named after its working folder, from printouts
class FakeNgspice:
    SCRIPT = """#!/bin/sh
if [ -n "$FAKE_SLEEP" ]; then exec sleep "$FAKE_SLEEP"; fi
cat "$FAKE_PRINTOUTS/$(basename "$PWD")" || exit 1
exit "${FAKE_CODE:-0}"
"""

    def __init__(self, test, **environment):
        folder = tempfile.TemporaryDirectory()
        test.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        self.printouts = self.root / "printouts"
        self.printouts.mkdir()
        program = self.root / "bin/ngspice"
        program.parent.mkdir()
        program.write_text(self.SCRIPT)
        program.chmod(program.stat().st_mode | stat.S_IXUSR)
        spiceinit = self.root / "spiceinit"
        spiceinit.write_text("")

        path = f"{program.parent}{os.pathsep}{os.environ.get('PATH', '')}"
        patches = [
            mock.patch.dict(os.environ, dict(environment, PATH=path, FAKE_PRINTOUTS=str(self.printouts))),
            mock.patch.object(tt_iq, "SPICEINIT", spiceinit),
        ]
        for patch in patches:
            patch.start()
            test.addCleanup(patch.stop)

    def prints(self, run, text):
        (self.printouts / run).write_text(text)


class ReadFigures(unittest.TestCase):
    def test_whole_run(self):
        figures = read_figures(PRINTOUT, 0, "seed_1", COUNTS)
        self.assertEqual(figures["iq_point_ma"], [1.837813, 2.381942, 2.907181])
        self.assertEqual(figures["iq_ma"], [2.90718])
        self.assertEqual(figures["mn_ma"], [0.977638, 1.24229, 1.488662])

    def test_warning_is_no_error(self):
        read_figures(PRINTOUT + "Warning: vds out of range\n", 0, "seed_1", COUNTS)

    def test_error_lines(self):
        for line in ("Error: no such vector i(vdd)", "   Error on line 12", "ERROR: singular matrix",
                     "doAnalyses: iteration limit reached\nrun simulation(s) aborted"):
            with self.subTest(line=line):
                text = PRINTOUT.replace("point: ibias 9.4 uA", line + "\npoint: ibias 9.4 uA")
                said = re.escape(f"seed_1: {line.splitlines()[-1].strip()}")
                with self.assertRaisesRegex(RunFailed, said):
                    read_figures(text, 0, "seed_1", COUNTS)

    def test_exit_code(self):
        with self.assertRaisesRegex(RunFailed, "seed_1 exited with 1"):
            read_figures(PRINTOUT, 1, "seed_1", COUNTS)

    def test_two_points(self):
        with self.assertRaisesRegex(RunFailed, "2 values of iq_point_ma, not 3"):
            read_figures(two_points(), 0, "seed_1", COUNTS)

    def test_four_points(self):
        text = PRINTOUT.replace("iq_ma =", "iq_point_ma = 2.9\niq_ma =")
        with self.assertRaisesRegex(RunFailed, "4 values of iq_point_ma, not 3"):
            read_figures(text, 0, "seed_1", COUNTS)

    def test_no_iq_ma(self):
        text = PRINTOUT.replace("iq_ma = 2.907180e+00\n", "")
        with self.assertRaisesRegex(RunFailed, "0 values of iq_ma, not 1"):
            read_figures(text, 0, "seed_1", COUNTS)

    def test_values_that_are_not_finite(self):
        for value in ("nan", "-nan", "inf", "2.9O7", ""):
            with self.subTest(value=value):
                text = PRINTOUT.replace("iq_point_ma = 2.381942e+00", f"iq_point_ma = {value}")
                with self.assertRaisesRegex(RunFailed, re.escape(f"iq_point_ma = {value}, not a finite")):
                    read_figures(text, 0, "seed_1", COUNTS)


# loop_p cut to its output point at 5.6 uA, as ngspice-45 printed it at ss_bcs, trimmed
OUTPUT_POINT = """
No. of Data Rows : 36
shift_out           =  5.543862e-01
point: ibias 5.6 uA, vin at vmid + 0.554386 V (output)
pm_deg = 7.391510e+01
"""

INPUT_POINT = "point: ibias 5.6 uA, vin at vmid + 0.5 V (input)\npm_deg = 7.422390e+01\n"


class LoopPoints(unittest.TestCase):
    def read(self, text, bench="loop_p"):
        return loop_points(bench, text, read_figures(text, 0, "loop"), "loop")

    def test_both_points(self):
        self.assertEqual(self.read(INPUT_POINT + OUTPUT_POINT),
                         [("5.6", "input", 0.5), ("5.6", "output", 0.554386)])
        self.assertEqual(self.read(INPUT_POINT.replace("0.5 V", "-0.5 V"), "loop_n"), [("5.6", "input", -0.5)])

    # the decks' input points and the targets of their dc searches
    def test_peaks_of_the_committed_decks(self):
        for bench, peak in LOOP_PEAK_V.items():
            with self.subTest(bench=bench):
                deck = (ROOT / "benches" / f"{bench}.sp").read_text()
                self.assertIn(f"let shift = {peak:g}\n", deck)
                self.assertRegex(deck, rf"meas dc shift_out when out_rel = {peak:g} ")
                self.assertIn('echo "point: ibias $ib uA, vin at vmid + $&shift V ($point)"', deck)

    def test_garbled_lines(self):
        for line in ("point: ibias 5.6 uA, vin at vmid + 0.5 V", "point: ibias 5.6 uA, vin at vmid + 0.5 V (rest)",
                     "point: ibias 5.6 uA, vin at vmid + 0.5O V (input)",
                     "point: ibias 5.6 uA, vin at vmid + inf V (input)",
                     "point: ibias 5.6 uA, vin at vmid + V (input)", "point: ibias 5.6 uA",
                     "point: ibias 5,6 uA, vin at vmid + 0.5 V (input)"):
            with self.subTest(line=line):
                with self.assertRaisesRegex(RunFailed, re.escape(f"printed '{line}', not a point of loop_p")):
                    self.read(INPUT_POINT.replace(INPUT_POINT.splitlines()[0], line))

    def test_input_point_off_the_peak(self):
        for shift in ("0", "0.4999", "0.5001", "-0.5"):
            with self.subTest(shift=shift):
                with self.assertRaisesRegex(RunFailed, f"vin at vmid \\+ {shift} V, not vmid \\+ 0.5 V"):
                    self.read(INPUT_POINT.replace("0.5 V", f"{shift} V"))

    def test_output_point_on_the_other_side(self):
        text = OUTPUT_POINT.replace("0.554386", "-0.554386").replace("5.543862e-01", "-5.543862e-01")
        with self.assertRaisesRegex(RunFailed, "on the other side of vmid from its peak"):
            self.read(text)
        self.assertEqual(self.read(text, "loop_n")[0][2], -0.554386)

    # the echo rounds to 6 digits, so 1e-6 V apart still agrees and 1e-5 V does not
    def test_output_point_against_its_search(self):
        cases = {
            "rounded": ("5.543862e-01", "5.543870e-01", None),
            "moved": ("5.543862e-01", "5.543962e-01", "where its dc search found 0.554396"),
            "no search": ("shift_out           =  5.543862e-01\n", "", "where its dc search found none"),
            "a search too many": ("shift_out", "shift_out = 5.6e-01\nshift_out", "found 0.56, 0.554386"),
        }
        for case, (old, new, said) in cases.items():
            with self.subTest(case=case):
                text = INPUT_POINT + OUTPUT_POINT.replace(old, new)
                if said is None:
                    self.assertEqual(self.read(text)[1][2], 0.554386)
                else:
                    with self.assertRaisesRegex(RunFailed, said):
                        self.read(text)
        said = "ran output points at vin = vmid \\+ none V, where its dc search found 0.554386"
        with self.assertRaisesRegex(RunFailed, said):
            self.read(OUTPUT_POINT.replace("point: ibias 5.6 uA, vin at vmid + 0.554386 V (output)\n", ""))


class RunIq(unittest.TestCase):
    def run_iq(self, **options):
        return run_iq(self.out / "seed_1", Path("netlist"), "iq at tt", counts=COUNTS, **options)

    def setUp(self):
        self.fake = FakeNgspice(self)
        self.out = self.fake.root / "out"

    def test_whole_run(self):
        self.fake.prints("seed_1", PRINTOUT)
        self.assertEqual(self.run_iq()["iq_ma"], [2.90718])
        self.assertIn("iq_ma = 2.907180e+00", (self.out / "seed_1/run.log").read_text())
        include = f".include {Path('netlist/line_driver.spice').resolve()}\n"
        self.assertIn(include, (self.out / "seed_1/run.sp").read_text())

    def deck_lines(self):
        return (self.out / "seed_1/run.sp").read_text().splitlines()[1:6]

    def test_default_is_tt(self):
        self.fake.prints("seed_1", PRINTOUT)
        self.run_iq()
        models = tt_iq.MODELS
        self.assertEqual(self.deck_lines(), [f".lib {models}/cornerMOShv.lib mos_tt",
                                             f".lib {models}/cornerRES.lib res_typ",
                                             f".lib {models}/cornerCAP.lib cap_typ",
                                             ".temp 27", ".param vdd=3.3 rload=50 cload=15p"])

    def test_corners(self):
        cases = {
            "ss": ["mos_ss", "res_wcs", "cap_wcs", ".temp 85", ".param vdd=3 rload=50 cload=15p"],
            "ff": ["mos_ff", "res_bcs", "cap_bcs", ".temp -40", ".param vdd=3.6 rload=50 cload=15p"],
        }
        self.fake.prints("seed_1", PRINTOUT)
        for corner, expected in cases.items():
            with self.subTest(corner=corner):
                self.run_iq(corner=corner)
                lines = self.deck_lines()
                self.assertEqual([line.split()[-1] for line in lines[:3]], expected[:3])
                self.assertEqual(lines[3:], expected[3:])

    def test_mismatch_library_keeps_the_corner(self):
        self.fake.prints("seed_1", PRINTOUT)
        self.run_iq(corner="ff", mos="mos_ff_mismatch", extra=[".option seed=2001"])
        lines = (self.out / "seed_1/run.sp").read_text().splitlines()
        self.assertTrue(lines[1].endswith("cornerMOShv.lib mos_ff_mismatch"))
        self.assertTrue(lines[2].endswith("cornerRES.lib res_bcs"))
        self.assertEqual(lines[4:6], [".option seed=2001", ".temp -40"])

    def test_unknown_corner(self):
        self.fake.prints("seed_1", PRINTOUT)
        with self.assertRaisesRegex(RunFailed, "no corner sf, only tt, ss, ff"):
            self.run_iq(corner="sf")
        self.assertFalse((self.out / "seed_1").exists())

    def test_error_line(self):
        self.fake.prints("seed_1", PRINTOUT + "Error: no such vector i(vdd)\n")
        said = re.escape(f"{self.out / 'seed_1'}: Error: no such vector i(vdd)")
        with self.assertRaisesRegex(RunFailed, said):
            self.run_iq()

    def test_exit_code(self):
        self.fake.prints("seed_1", PRINTOUT)
        with mock.patch.dict(os.environ, FAKE_CODE="3"):
            with self.assertRaisesRegex(RunFailed, "exited with 3"):
                self.run_iq()

    def test_time_out(self):
        started = time.monotonic()
        with mock.patch.dict(os.environ, FAKE_SLEEP="5"):
            said = re.escape(f"{self.out / 'seed_1'} did not finish within 0.2 s")
            with self.assertRaisesRegex(RunFailed, said):
                self.run_iq(timeout=0.2)
        self.assertLess(time.monotonic() - started, 2)


class RunEach(unittest.TestCase):
    def test_results_in_item_order(self):
        def work(item):
            time.sleep(0.01 * (3 - item))
            return item * 10
        self.assertEqual(run_each(work, [0, 1, 2], 2), [0, 10, 20])

    def test_failure_is_raised(self):
        def work(item):
            if item == 1:
                raise RunFailed("item 1")
            return item
        with self.assertRaisesRegex(RunFailed, "item 1"):
            run_each(work, [0, 1, 2], 2)

    def test_earliest_failure_is_raised(self):
        def work(item):
            time.sleep(0.05 * (1 - item))
            raise RunFailed(f"item {item}")
        with self.assertRaisesRegex(RunFailed, "item 0"):
            run_each(work, [0, 1], 2)


if __name__ == "__main__":
    unittest.main()
