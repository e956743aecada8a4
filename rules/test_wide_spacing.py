import os
import shutil
import subprocess
import sys
import tempfile
import unittest

RULES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(RULES)
sys.path.insert(0, RULES)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "layout"))

import lub_spacing_cases as cases
import wide_spacing
from common import CheckError

TOLERANCE = 0.0005


class WideLineSpacing(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="spacing_cases_")
        cls.paths = cases.write_all(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_case(self, name, cell=cases.CELL, **options):
        return wide_spacing.check(self.paths[name], cell, options)

    def assert_margin(self, result, layer, margin, rule, place=None):
        figure = result.layers[layer]
        self.assertNotIn(figure, (None, "not drawn"), result.text())
        self.assertAlmostEqual(figure.margin, margin, delta=TOLERANCE, msg=result.text())
        self.assertEqual(figure.rule, rule, result.text())
        if place is not None:
            self.assertAlmostEqual(figure.point[0], place[0], delta=TOLERANCE, msg=result.text())
            self.assertAlmostEqual(figure.point[1], place[1], delta=TOLERANCE, msg=result.text())
        return figure

    # width threshold on Metal1

    def test_gap_220_beside_310_passes(self):
        result = self.run_case("m1_gap_220_beside_310")
        self.assertTrue(result.passed, result.text())
        self.assert_margin(result, "Metal1", 0.0, "M1.e")

    def test_gap_219_beside_310_fails(self):
        result = self.run_case("m1_gap_219_beside_310")
        self.assertFalse(result.passed, result.text())
        self.assert_margin(result, "Metal1", -0.001, "M1.e")
        self.assertIn("1 below the limit", result.text())

    def test_gap_219_beside_300_is_not_wide(self):
        result = self.run_case("m1_gap_219_beside_300")
        self.assertTrue(result.passed, result.text())
        self.assertIsNone(result.layers["Metal1"])
        self.assertIn("Metal1: no space beside a wide line", result.text())

    # run threshold on Metal2

    def test_run_100_does_not_count(self):
        result = self.run_case("m2_run_100")
        self.assertTrue(result.passed, result.text())
        self.assertIsNone(result.layers["Metal2"])

    def test_run_101_counts(self):
        result = self.run_case("m2_run_101")
        self.assertFalse(result.passed, result.text())
        figure = self.assert_margin(result, "Metal2", -0.01, "Mn.e")
        self.assertAlmostEqual(figure.run, 1.01, delta=TOLERANCE)
        self.assertAlmostEqual(figure.space, 0.23, delta=TOLERANCE)

    # 10 um width and run

    def test_squares_10_00_keep_m1e(self):
        result = self.run_case("m1_squares_10_00")
        self.assertTrue(result.passed, result.text())
        self.assert_margin(result, "Metal1", 0.28, "M1.e")

    def test_squares_10_01_switch_to_m1f(self):
        result = self.run_case("m1_squares_10_01")
        self.assertFalse(result.passed, result.text())
        self.assert_margin(result, "Metal1", -0.1, "M1.f")

    # TopMetal2

    def test_top_metal_run_50_00_does_not_count(self):
        result = self.run_case("tm2_run_50_00")
        self.assertTrue(result.passed, result.text())
        self.assertIsNone(result.layers["TopMetal2"])

    def test_top_metal_run_50_01_counts(self):
        result = self.run_case("tm2_run_50_01")
        self.assertFalse(result.passed, result.text())
        figure = self.assert_margin(result, "TopMetal2", -1.0, "TM2.bR")
        self.assertAlmostEqual(figure.run, 50.01, delta=TOLERANCE)

    # worst of several spaces

    def test_near_gap_reported_in_both_orders(self):
        for name in ("m1_near_gap_first", "m1_near_gap_last"):
            with self.subTest(name):
                result = self.run_case(name)
                self.assertTrue(result.passed, result.text())
                self.assert_margin(result, "Metal1", 0.03, "M1.e", (0.625, 2.5))
                self.assertEqual(result.least[0], "Metal1")
                self.assertAlmostEqual(result.least[1].margin, 0.03, delta=TOLERANCE)

    # hand calculation: gap 0.265 um beside a 0.40 um line 3 um long

    def test_hand_margin(self):
        result = self.run_case("m1_gap_265_beside_400")
        figure = self.assert_margin(result, "Metal1", 0.045, "M1.e", (0.5325, 1.5))
        self.assertAlmostEqual(figure.space, 0.265, delta=TOLERANCE)
        self.assertAlmostEqual(figure.run, 3.0, delta=TOLERANCE)
        self.assertIn("+0.045 um", result.text())

    def test_run_counts_along_the_wide_part_only(self):
        short = self.run_case("m1_wide_stretch_080")
        self.assertTrue(short.passed, short.text())
        self.assertIsNone(short.layers["Metal1"])

        long = self.run_case("m1_wide_stretch_120")
        self.assertFalse(long.passed, long.text())
        figure = self.assert_margin(long, "Metal1", -0.01, "M1.e", (-0.105, 2.6))
        self.assertAlmostEqual(figure.run, 1.2, delta=TOLERANCE)

    def test_notch_is_measured(self):
        result = self.run_case("m1_notch")
        self.assertFalse(result.passed, result.text())
        self.assert_margin(result, "Metal1", -0.02, "M1.e", (0.6, 1.75))

    # layers

    def test_layer_not_drawn_is_said(self):
        result = self.run_case("m1_gap_220_beside_310")
        self.assertEqual(result.layers["Metal4"], "not drawn")
        self.assertIn("Metal4: not drawn", result.text())

    def test_chosen_layers_only(self):
        result = self.run_case("m2_run_101", layers="Metal1,Metal3")
        self.assertTrue(result.passed, result.text())
        self.assertEqual(sorted(result.layers), ["Metal1", "Metal3"])

    def test_unknown_layer_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "Metal9"):
            self.run_case("m1_notch", layers="Metal1,Metal9")

    def test_empty_layer_name_is_an_error(self):
        with self.assertRaises(CheckError):
            self.run_case("m1_notch", layers="Metal1,,Metal2")

    # cannot run

    def test_missing_metal1_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "Metal1"):
            self.run_case("m1_missing")

    def test_missing_file_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "does not exist"):
            wide_spacing.check(os.path.join(self.folder, "absent.gds"), cases.CELL, {})

    def test_garbled_file_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "not a readable GDS"):
            self.run_case("garbled")

    def test_missing_cell_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "has no cell other"):
            self.run_case("m1_notch", cell="other")

    # command line

    def klayout(self, *variables):
        program = shutil.which("klayout")
        self.assertIsNotNone(program, "klayout is not on PATH")
        command = [program, "-zz", "-r", os.path.join(RULES, "wide_spacing.py")]
        for variable in variables:
            command += ["-rd", variable]
        return subprocess.run(command, capture_output=True, text=True, timeout=120)

    def test_command_line_pass_exits_0(self):
        run = self.klayout(f"gds={self.paths['m1_near_gap_last']}", f"cell={cases.CELL}", "layers=Metal1,Metal4")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("Metal1: least margin +0.030 um", run.stdout)
        self.assertIn("Metal4: not drawn", run.stdout)
        self.assertNotIn("Metal2", run.stdout)
        self.assertTrue(run.stdout.rstrip().endswith("wide_spacing PASS"), run.stdout)

    def test_command_line_garbled_file_exits_2(self):
        run = self.klayout(f"gds={self.paths['garbled']}", f"cell={cases.CELL}")
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn("not a readable GDS", run.stderr)

    def test_plain_python_without_file_exits_2(self):
        run = subprocess.run([sys.executable, os.path.join(RULES, "wide_spacing.py")], capture_output=True, text=True, timeout=60)
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn("no GDS file given", run.stderr)


if __name__ == "__main__":
    unittest.main()
