import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "layout"))

import common  # noqa: E402
import guard_ring  # noqa: E402
import ring_cases  # noqa: E402
from common import CheckError, pya  # noqa: E402

OUTPUT_PAIR = os.path.join(ROOT, "build", "gds", "output_pair.gds")
SCRIPT = os.path.join(HERE, "guard_ring.py")


def device_lines(result):
    return [line for line in result.lines if line.startswith(("NMOS", "PMOS"))]


def without_nmos_ring(source, target):
    """A copy of the output pair with the p+ ring of MN and everything drawn on it left out."""
    layout = pya.Layout()
    layout.read(source)
    top = layout.cell("output_pair")
    top.flatten(True)
    activ = pya.Region(top.shapes(common.layer_index(layout, "Activ"))).merged()
    nwell = pya.Region(top.shapes(common.layer_index(layout, "NWell"))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() and (pya.Region(polygon) & nwell).is_empty()]
    if len(rings) != 1:
        raise AssertionError(f"expected one p+ ring outside NWell in {source}, found {len(rings)}")

    # the ring band grown by 0.1 um, which holds the pSD ring as well
    band = pya.Region(rings[0]).sized(100)
    removed = {}
    for name in ("Activ", "pSD", "Cont", "Metal1", "Via1"):
        shapes = top.shapes(common.layer_index(layout, name))
        doomed = [shape for shape in shapes.each() if not pya.Region(shape.polygon).inside(band).is_empty()]
        for shape in doomed:
            shapes.erase(shape)
        removed[name] = len(doomed)
    layout.write(target)
    return removed


class Cases(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="ring_cases_")
        cls.paths = {case.__name__: case(cls.folder) for case in ring_cases.CASES}

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_case(self, name, **options):
        return guard_ring.check(self.paths[name], ring_cases.CELL, options)

    def only_line(self, result):
        lines = device_lines(result)
        self.assertEqual(len(lines), 1, result.text())
        return lines[0]

    def assert_fails(self, name, *figures):
        result = self.run_case(name)
        self.assertFalse(result.passed, result.text())
        self.assertEqual(result.failures, 1)
        line = self.only_line(result)
        for figure in figures:
            self.assertIn(figure, line)
        self.assertTrue(line.endswith("<- FAIL"), line)
        return line

    # passing rings

    def test_good_nmos_ring(self):
        result = self.run_case("good_nmos")
        self.assertTrue(result.passed, result.text())
        self.assertEqual(self.only_line(result),
                         "NMOS at (1.000, 0.500) um: ring closed yes, contacts 7 7 9 9 (left right bottom top), "
                         "rail vss, implant p+, pass")
        self.assertEqual(result.text().splitlines()[-1], "guard_ring PASS")

    def test_good_pmos_ring(self):
        result = self.run_case("good_pmos")
        self.assertTrue(result.passed, result.text())
        line = self.only_line(result)
        self.assertTrue(line.startswith("PMOS at (1.000, 0.500) um"), line)
        self.assertIn("rail vdd, implant n+, pass", line)

    def test_rail_traced_up_to_metal3(self):
        result = self.run_case("rail_on_metal3")
        self.assertTrue(result.passed, result.text())
        self.assertIn("rail vss", self.only_line(result))

    def test_label_in_parent_cell(self):
        result = self.run_case("ring_in_child_cell")
        self.assertTrue(result.passed, result.text())
        self.assertTrue(self.only_line(result).startswith("NMOS at (6.000, 3.500) um"))

    def test_rail_options(self):
        result = self.run_case("good_nmos", nrail="gnd")
        self.assertFalse(result.passed)
        self.assertIn("rail vss not gnd", self.only_line(result))
        self.assertTrue(self.run_case("nmos_ring_on_vdd", nrail="vdd").passed)

    # failing rings

    def test_activ_side_missing(self):
        self.assert_fails("activ_side_missing", "ring closed no (Activ open)", "contacts 0 7 9 9", "ring open")

    def test_metal1_side_missing(self):
        self.assert_fails("metal_side_missing", "ring closed no (Metal1 open)", "contacts 7 7 9 0", "ring open")

    def test_side_without_contacts(self):
        line = self.assert_fails("side_without_contacts", "ring closed yes", "contacts 7 0 9 9",
                                 "no contacts on right")
        self.assertNotIn("ring open", line)

    def test_nmos_ring_without_psd(self):
        self.assert_fails("nmos_ring_without_psd", "ring closed yes", "implant n+ outside NWell not p+")

    def test_pmos_ring_with_psd(self):
        self.assert_fails("pmos_ring_with_psd", "implant p+ in NWell not n+")

    def test_innermost_ring_decides(self):
        self.assert_fails("pmos_in_p_ring", "rail vdd", "implant p+ in NWell not n+")

    def test_nmos_ring_on_vdd(self):
        self.assert_fails("nmos_ring_on_vdd", "ring closed yes", "rail vdd not vss")

    def test_pmos_ring_on_vss(self):
        self.assert_fails("pmos_ring_on_vss", "rail vss not vdd")

    def test_unlabelled_ring(self):
        self.assert_fails("ring_unlabelled", "rail unlabelled not vss")

    def test_pmos_ring_on_its_own_source(self):
        result = self.run_case("pmos_ring_on_own_source")
        self.assertTrue(result.passed, result.text())
        self.assertIn("rail own diffusion, implant n+, pass", self.only_line(result))

    def test_pmos_ring_on_another_net(self):
        self.assert_fails("pmos_ring_unlabelled", "rail unlabelled not vdd")

    def test_bad_second_device_named_in_either_drawing_order(self):
        for name in ("two_devices_bad_drawn_last", "two_devices_bad_drawn_first"):
            with self.subTest(name):
                result = self.run_case(name)
                self.assertFalse(result.passed)
                self.assertEqual(result.failures, 1)
                good, bad = device_lines(result)
                self.assertTrue(good.startswith("NMOS at (1.000, 0.500) um"), good)
                self.assertTrue(good.endswith("pass"), good)
                self.assertTrue(bad.startswith("NMOS at (7.000, 0.500) um"), bad)
                self.assertIn("ring closed no (Activ open)", bad)
                self.assertTrue(bad.endswith("<- FAIL"), bad)

    def test_child_placed_twice_on_two_rails(self):
        result = self.run_case("child_placed_twice")
        self.assertEqual(result.failures, 1, result.text())
        first, second = device_lines(result)
        self.assertTrue(first.startswith("NMOS at (1.000, 0.500) um") and first.endswith("pass"), first)
        self.assertTrue(second.startswith("NMOS at (7.000, 0.500) um"), second)
        self.assertIn("rail vdd not vss", second)

    # cells the check cannot run on

    def test_missing_file(self):
        with self.assertRaisesRegex(CheckError, "does not exist"):
            guard_ring.check(os.path.join(self.folder, "absent.gds"), ring_cases.CELL, {})

    def test_garbled_file(self):
        with self.assertRaisesRegex(CheckError, "not a readable GDS"):
            self.run_case("garbled")

    def test_cell_not_in_file(self):
        with self.assertRaisesRegex(CheckError, "has no cell output_pair"):
            guard_ring.check(self.paths["good_nmos"], "output_pair", {})

    def test_no_metal1(self):
        with self.assertRaisesRegex(CheckError, "nothing on Metal1"):
            self.run_case("no_metal1")

    def test_no_gatpoly(self):
        with self.assertRaisesRegex(CheckError, "nothing on GatPoly"):
            self.run_case("no_gatpoly")

    def test_no_device(self):
        with self.assertRaisesRegex(CheckError, "no MOS device"):
            self.run_case("gate_beside_activ")

    def test_empty_rail_option(self):
        with self.assertRaisesRegex(CheckError, "option nrail is empty"):
            self.run_case("good_nmos", nrail=" ")

    def test_exit_codes(self):
        cases = [("good_nmos", 0), ("nmos_ring_on_vdd", 1), ("garbled", 2), ("no_gatpoly", 2)]
        for name, code in cases:
            with self.subTest(name):
                printed = io.StringIO()
                with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
                    with self.assertRaises(SystemExit) as stop:
                        common.main("guard_ring", guard_ring.check,
                                    {"gds": self.paths[name], "cell": ring_cases.CELL})
                self.assertEqual(stop.exception.code, code)
                self.assertTrue(printed.getvalue().splitlines()[-1].startswith("guard_ring "), printed.getvalue())


class OutputPair(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not os.path.isfile(OUTPUT_PAIR):
            raise AssertionError(f"{OUTPUT_PAIR} is missing; build it with make build/gds/output_pair.gds")
        cls.folder = tempfile.mkdtemp(prefix="output_pair_")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_both_rings_pass(self):
        result = guard_ring.check(OUTPUT_PAIR, "output_pair", {})
        self.assertTrue(result.passed, result.text())
        nmos, pmos = device_lines(result)
        self.assertTrue(nmos.startswith("NMOS at (26.530, 9.000) um: ring closed yes"), nmos)
        self.assertIn("rail vss, implant p+, pass", nmos)
        self.assertTrue(pmos.startswith("PMOS at (26.530, 26.750) um: ring closed yes"), pmos)
        self.assertIn("rail vdd, implant n+, pass", pmos)

    def test_without_the_nmos_ring(self):
        copy = os.path.join(self.folder, "no_mn_ring.gds")
        removed = without_nmos_ring(OUTPUT_PAIR, copy)
        for name in ("Activ", "pSD", "Cont", "Metal1"):
            self.assertGreater(removed[name], 0, f"nothing of the ring removed on {name}")
        result = guard_ring.check(copy, "output_pair", {})
        self.assertFalse(result.passed, result.text())
        self.assertEqual(result.failures, 1)
        nmos, pmos = device_lines(result)
        self.assertTrue(nmos.startswith("NMOS at (26.530, 9.000) um: ring closed no (Activ and Metal1 open)"), nmos)
        self.assertTrue(nmos.endswith("<- FAIL"), nmos)
        self.assertTrue(pmos.endswith("pass"), pmos)

    def klayout(self, *variables):
        program = shutil.which("klayout")
        self.assertIsNotNone(program, "klayout is not on PATH")
        command = [program, "-zz", "-r", SCRIPT]
        for variable in variables:
            command += ["-rd", variable]
        return subprocess.run(command, capture_output=True, text=True, timeout=120)

    def test_command_line_pass(self):
        run = self.klayout(f"gds={OUTPUT_PAIR}", "cell=output_pair")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        lines = run.stdout.splitlines()
        self.assertEqual(len(lines), 3, run.stdout)
        self.assertEqual(lines[-1], "guard_ring PASS")

    def test_command_line_missing_file(self):
        run = self.klayout(f"gds={os.path.join(self.folder, 'absent.gds')}", "cell=output_pair")
        self.assertEqual(run.returncode, 2, run.stdout + run.stderr)
        self.assertIn("guard_ring FAIL (cannot run)", run.stdout)
        self.assertIn("does not exist", run.stderr)


if __name__ == "__main__":
    unittest.main()
