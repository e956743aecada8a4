import contextlib
import io
import tempfile
import unittest
from decimal import Decimal
from pathlib import Path

import split_fingers
from split_fingers import SplitError, finger_count, split_folder, split_text

LIMIT_NM = Decimal(10000)

CELL = """* error_amp_n: generated
.subckt error_amp_n vdd vss vin fb out ref vbias vout
XM1 n2 vin tail_a tail_a sg13_hv_pmos w=568u l=0.5u ng=284
XM4 out n1 vss vss sg13_hv_nmos w=30u l=1u ng=15
XRD1 tail_a tail_b vss rppd w=1u l=3.46u
XMC1 lead vdd out vss sg13_hv_nmos w=2u l=1u ng=1
XCC1 lead vout cap_cmim w=23.945u l=23.945u
.ends error_amp_n
"""


class Count(unittest.TestCase):
    def test_even_split(self):
        self.assertEqual(finger_count(Decimal(600000), LIMIT_NM), 60)

    def test_raised_onto_the_grid(self):
        # 568 um in 57 is 9964.9 nm, and 64 is the first count from 57 on the 5 nm grid
        self.assertEqual(finger_count(Decimal(568000), LIMIT_NM), 64)

    def test_at_and_just_past_the_limit(self):
        self.assertEqual(finger_count(Decimal(10000), LIMIT_NM), 1)
        self.assertEqual(finger_count(Decimal(10005), LIMIT_NM), 3)

    def test_no_count_on_the_grid(self):
        with self.assertRaisesRegex(SplitError, "grid"):
            finger_count(Decimal(10001), LIMIT_NM)
        with self.assertRaisesRegex(SplitError, "grid"):
            finger_count(Decimal("10000.5"), LIMIT_NM)


class Text(unittest.TestCase):
    def test_cell(self):
        text, count = split_text(CELL, LIMIT_NM)
        lines = text.splitlines()
        self.assertEqual(count, 64 + 3 + 1)
        self.assertEqual(lines[2], "XM1_1 n2 vin tail_a tail_a sg13_hv_pmos w=8.875u l=0.5u ng=1")
        self.assertEqual(lines[65], "XM1_64 n2 vin tail_a tail_a sg13_hv_pmos w=8.875u l=0.5u ng=1")
        self.assertEqual(lines[66:69], [f"XM4_{index} out n1 vss vss sg13_hv_nmos w=10u l=1u ng=1"
                                        for index in (1, 2, 3)])
        self.assertEqual(lines[69], "XRD1 tail_a tail_b vss rppd w=1u l=3.46u")
        self.assertEqual(lines[70], "XMC1_1 lead vdd out vss sg13_hv_nmos w=2u l=1u ng=1")
        self.assertEqual(lines[71], "XCC1 lead vout cap_cmim w=23.945u l=23.945u")
        self.assertEqual(lines[:2] + lines[-1:], CELL.splitlines()[:2] + CELL.splitlines()[-1:])
        self.assertEqual(len(lines), 73)

    def test_other_limit(self):
        text, count = split_text(CELL, Decimal(50000))
        self.assertEqual(count, 16 + 1 + 1)
        self.assertIn("XM1_16 n2 vin tail_a tail_a sg13_hv_pmos w=35.5u l=0.5u ng=1\n", text)

    def test_garbled_lines(self):
        line = "XM4 out n1 vss vss sg13_hv_nmos w=30u l=1u ng=15"
        cases = {
            "no w": (line.replace("w=30u ", ""), "no w"),
            "no l": (line.replace(" l=1u", ""), "no l"),
            "no ng": (line.replace(" ng=15", ""), "no ng"),
            "w without u": (line.replace("w=30u", "w=30"), "w is not in um"),
            "w in metres": (line.replace("w=30u", "w=30e-6"), "w is not in um"),
            "w garbled": (line.replace("w=30u", "w=3O u"), "cannot read|w is not"),
            "w zero": (line.replace("w=30u", "w=0u"), "positive"),
            "ng zero": (line.replace("ng=15", "ng=0"), "ng is below 1"),
            "ng fraction": (line.replace("ng=15", "ng=1.5"), "whole number"),
            "m on the line": (line + " m=2", "cannot read 'm=2'"),
            "w twice": (line + " w=30u", "cannot read"),
            "a net short": (line.replace(" vss vss", " vss"), "NAME d g s b MODEL"),
            "a continuation": (line + "\n+ m=2", "continuation"),
        }
        for case, (text, says) in cases.items():
            with self.subTest(case=case):
                with self.assertRaisesRegex(SplitError, says):
                    split_text(text, LIMIT_NM)

    def test_line_number_in_the_error(self):
        with self.assertRaisesRegex(SplitError, "^line 4: "):
            split_text(CELL.replace("ng=15", "ng=0"), LIMIT_NM)


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.source = Path(folder.name) / "source"
        self.source.mkdir()
        self.out = Path(folder.name) / "out"

    def test_counts_and_copies(self):
        (self.source / "error_amp_n.spice").write_text(CELL)
        (self.source / "line_driver.spice").write_text(".include error_amp_n.spice\n")
        (self.source / "notes.txt").write_text("XM9 a b c d sg13_hv_nmos\n")
        counts = split_folder(self.source, self.out)
        self.assertEqual(counts, {"error_amp_n.spice": 68, "line_driver.spice": 0})
        self.assertEqual((self.out / "line_driver.spice").read_text(), ".include error_amp_n.spice\n")
        self.assertFalse((self.out / "notes.txt").exists())

    def test_printed_counts(self):
        (self.source / "error_amp_n.spice").write_text(CELL)
        (self.source / "output_pair.spice").write_text(
            "XMN vout gate_n vss vss sg13_hv_nmos w=200u l=0.45u ng=20\n")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = split_fingers.main(["--netlist", str(self.source), "--out", str(self.out)])
        self.assertEqual(status, 0)
        lines = printed.getvalue().splitlines()
        self.assertEqual(lines[1].split(), ["error_amp_n.spice", "68"])
        self.assertEqual(lines[2].split(), ["output_pair.spice", "20"])
        self.assertEqual(lines[3].split(), ["total", "88"])

    def test_refused(self):
        cases = {
            "a missing folder": (self.source / "none", "not a folder"),
            "no .spice file": (self.source, "no .spice file"),
        }
        (self.source / "line_driver.sp").write_text("* not .spice\n")
        for case, (source, says) in cases.items():
            with self.subTest(case=case):
                with self.assertRaisesRegex(SplitError, says):
                    split_folder(source, self.out)
        self.assertFalse(self.out.exists())

    def test_garbled_file_writes_nothing(self):
        (self.source / "a.spice").write_text(CELL)
        (self.source / "b.spice").write_text(CELL.replace("w=30u", "w=30"))
        with self.assertRaisesRegex(SplitError, "b.spice: line 4: w is not in um"):
            split_folder(self.source, self.out)
        self.assertFalse(self.out.exists())

    def test_bad_limit(self):
        (self.source / "a.spice").write_text(CELL)
        for limit in ("ten", "0.1", "-10"):
            with self.subTest(limit=limit):
                with self.assertRaises(SplitError):
                    split_folder(self.source, self.out, limit)

    def test_failed_run_exits_non_zero(self):
        printed = io.StringIO()
        with contextlib.redirect_stderr(printed):
            status = split_fingers.main(["--netlist", str(self.source / "none"), "--out", str(self.out)])
        self.assertEqual(status, 1)
        self.assertIn("not a folder", printed.getvalue())


if __name__ == "__main__":
    unittest.main()
