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
import latchup_lub
from common import CheckError, pya

# the disk polygon reads a diagonal up to 1.5 nm long at 20 um, and a place comes from a sliver
DISTANCE_TOLERANCE = 0.003
PLACE_TOLERANCE = 0.01


class LatchupTieDistance(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="lub_cases_")
        cls.paths = cases.write_all(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_case(self, name, cell=cases.CELL):
        return latchup_lub.check(self.paths[name], cell, {})

    def assert_distance(self, result, distance, place=None):
        self.assertIsNotNone(result.distance, result.text())
        self.assertAlmostEqual(result.distance, distance, delta=DISTANCE_TOLERANCE, msg=result.text())
        if place is not None:
            self.assertAlmostEqual(result.point[0], place[0], delta=PLACE_TOLERANCE, msg=result.text())
            self.assertAlmostEqual(result.point[1], place[1], delta=PLACE_TOLERANCE, msg=result.text())

    # limits

    def test_tie_at_19_99_passes(self):
        result = self.run_case("lub_tie_at_19_99")
        self.assertTrue(result.passed, result.text())
        self.assert_distance(result, 19.99)

    def test_tie_at_20_01_fails(self):
        result = self.run_case("lub_tie_at_20_01")
        self.assertFalse(result.passed, result.text())
        self.assert_distance(result, 20.01, (20.01, 0.0))
        self.assertIn("limit 20.000 um", result.text())

    # hand calculations

    def test_strip_far_edge_at_12(self):
        result = self.run_case("lub_strip_at_12")
        self.assertTrue(result.passed, result.text())
        self.assert_distance(result, 12.0, (12.0, 0.0))
        self.assertIn("12.000 um", result.text())

    def test_speck_beyond_tie_corner(self):
        result = self.run_case("lub_beyond_corner")
        self.assertTrue(result.passed, result.text())
        self.assert_distance(result, 10.0, (6.0, 8.0))

    # worst of several areas

    def test_far_area_reported_in_both_orders(self):
        for name in ("lub_near_area_first", "lub_near_area_last"):
            with self.subTest(name):
                result = self.run_case(name)
                self.assertTrue(result.passed, result.text())
                self.assert_distance(result, 15.0, (15.0, 6.0))

    # what counts as N+ and as a tie

    def test_channel_under_gate_counts(self):
        self.assert_distance(self.run_case("lub_gate_at_far_end"), 14.0, (14.0, 0.0))

    def test_n_plus_inside_well_is_left_out(self):
        self.assert_distance(self.run_case("lub_well_over_far_end"), 12.0, (12.0, 0.0))

    def test_tie_needs_a_contact(self):
        result = self.run_case("lub_tie_without_contact")
        self.assertFalse(result.passed, result.text())
        self.assertIsNone(result.distance)
        self.assertIn("no substrate tie", result.text())

    def test_tie_inside_well_does_not_count(self):
        result = self.run_case("lub_tie_inside_well")
        self.assertFalse(result.passed, result.text())
        self.assertIn("no substrate tie", result.text())

    def test_no_n_plus_outside_well_passes(self):
        result = self.run_case("lub_n_plus_only_in_well")
        self.assertTrue(result.passed, result.text())
        self.assertIsNone(result.distance)
        self.assertIn("no N+ area outside a well", result.text())

    def test_reach_matches_minkowski_sum(self):
        ties = pya.Region()
        ties.insert(pya.Polygon(pya.Box(0, 0, 9000, 6000)).insert_hole(pya.Box(1000, 1000, 8000, 5000)))
        ties.insert(pya.Polygon([pya.Point(x, y) for x, y in [(20000, 0), (26000, 0), (26000, 2000), (22000, 2000), (22000, 7000), (20000, 7000)]]))
        for radius in (700, 2500, 19999):
            with self.subTest(radius=radius):
                expected = ties.minkowski_sum(latchup_lub.disk(radius)).merged()
                self.assertTrue((latchup_lub.reach(ties, radius) ^ expected).is_empty())

    # cannot run

    def test_missing_activ_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "Activ"):
            self.run_case("lub_no_activ")

    def test_missing_file_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "does not exist"):
            latchup_lub.check(os.path.join(self.folder, "absent.gds"), cases.CELL, {})

    def test_garbled_file_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "not a readable GDS"):
            self.run_case("garbled")

    def test_missing_cell_is_an_error(self):
        with self.assertRaisesRegex(CheckError, "has no cell other"):
            self.run_case("lub_tie_at_19_99", cell="other")

    # command line

    def klayout(self, path):
        program = shutil.which("klayout")
        self.assertIsNotNone(program, "klayout is not on PATH")
        command = [program, "-zz", "-r", os.path.join(RULES, "latchup_lub.py"), "-rd", f"gds={path}", "-rd", f"cell={cases.CELL}"]
        return subprocess.run(command, capture_output=True, text=True, timeout=120)

    def test_command_line_violation_exits_1(self):
        run = self.klayout(self.paths["lub_tie_at_20_01"])
        self.assertEqual(run.returncode, 1, run.stdout + run.stderr)
        self.assertIn("20.010 um", run.stdout)
        self.assertTrue(run.stdout.rstrip().endswith("latchup_lub FAIL"), run.stdout)

    def test_command_line_missing_file_exits_2(self):
        run = self.klayout(os.path.join(self.folder, "absent.gds"))
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn("cannot run", run.stdout)
        self.assertIn("does not exist", run.stderr)


if __name__ == "__main__":
    unittest.main()
