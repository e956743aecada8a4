import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import loop_spread
from loop_spread import (COUNTS, FIGURES, IBIAS_UA, POINTS, RunFailed, StudyError, control_block,
                         corner_points, degenerated_gm, netlist_amplifiers, output_factor, ratios)
from test_tt_iq import FakeNgspice
from tt_iq import CORNERS, read_figures

# the first point that ngspice-45 printed for benches/spread.sp on the committed netlist at tt
FIRST_POINT = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
point: ibias 5.6 uA, vin at vmid + 0 V
gate_n_v = 7.764706e-01
gate_p_v = 7.715905e-01
mn_gm_ms = 9.464325e+00
mp_gm_ms = 8.541844e+00
en_input_gm_ms = 1.320855e+00
ep_input_gm_ms = 3.416211e+00
en_rd_ohm = 9.589392e+02
ep_rd_ohm = 3.808704e+02
en_rc_ohm = 1.097605e+03
ep_rc_ohm = 7.867252e+02
en_cc_pf = 9.894462e-01
ep_cc_pf = 1.525773e+00
Reset re-loads circuit * spread at tt
"""

# figures of a point in the order of FIGURES
QUIET = (0.8, 0.8, 10.0, 8.0, 1.3, 3.4, 960.0, 380.0, 1100.0, 790.0, 0.99, 1.53)

LINE_DRIVER = """* line_driver
.include error_amp_n.spice
.include error_amp_p.spice
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Xbias vdd vss ibias vmid vbias1 bias_network
Xen vdd vss vin fb_n gate_n ref_n vbias1 vout error_amp_n
Xep vdd vss vin fb_p gate_p ref_p ibias vout error_amp_p
Xout vout gate_n gate_p vdd vss output_pair
.ends line_driver
"""



# one instance a finger, as the netlist writer draws them
def fingers(name, joined, count):
    return "".join(f"{name}_{finger} {joined}\n" for finger in range(1, count + 1))


AMP_N = ("* error_amp_n\n"
         ".subckt error_amp_n vdd vss vin fb out ref vbias vout\n"
         + fingers("XM1", "n2 vin tail_a tail_a sg13_hv_pmos w=50u l=0.5u ng=1", 3)
         + fingers("XM2", "n1 fb tail_b tail_b sg13_hv_pmos w=50u l=0.5u ng=1", 3)
         + fingers("XM4", "out n1 vss vss sg13_hv_nmos w=10u l=1u ng=1", 2)
         + "XRD1 tail_a tail_b vss rppd w=1u l=3.46u\n"
         "XRA1 out ref vss rppd w=1u l=65.995u\n"
         + fingers("XMC1", "lead vdd out vss sg13_hv_nmos w=2u l=1u ng=1", 2)
         + "XCC1 lead vout cap_cmim w=25.63u l=25.63u\n"
         ".ends error_amp_n\n")

AMP_P = ("* error_amp_p\n"
         ".subckt error_amp_p vdd vss vin fb out ref vbias vout\n"
         + fingers("XM8", "n2 vin tail_a vss sg13_hv_nmos w=25u l=0.5u ng=1", 4)
         + fingers("XM9", "n1 fb tail_b vss sg13_hv_nmos w=25u l=0.5u ng=1", 4)
         + fingers("XM11", "out n1 vdd vdd sg13_hv_pmos w=10u l=1u ng=1", 3)
         + "XRD2 tail_a tail_b vss rppd w=1u l=1.21u\n"
         "XRA2 out ref vss rppd w=1u l=16.865u\n"
         + fingers("XMC2", "lead vss out out sg13_hv_pmos w=2u l=1u ng=1", 3)
         + "XCC2 lead vout cap_cmim w=31.84u l=31.84u\n"
         ".ends error_amp_p\n")

# the candidate with a complementary lead pair in each amplifier
AMP_N_PAIR = AMP_N.replace("XCC1", fingers("XMC1P", "lead vss out out sg13_hv_pmos w=2u l=1u ng=1", 2) + "XCC1")
AMP_P_PAIR = AMP_P.replace("XCC2", fingers("XMC2N", "lead vdd out vss sg13_hv_nmos w=2u l=1u ng=1", 2) + "XCC2")

LEAD_N = fingers("XMC1", "lead vdd out vss sg13_hv_nmos w=2u l=1u ng=1", 2)
LEAD_P = fingers("XMC2", "lead vss out out sg13_hv_pmos w=2u l=1u ng=1", 3)


def write_netlist(folder, amp_n=AMP_N, amp_p=AMP_P):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "line_driver.spice").write_text(LINE_DRIVER)
    (folder / "error_amp_n.spice").write_text(amp_n)
    (folder / "error_amp_p.spice").write_text(amp_p)
    return folder


# a printout of every point; changes maps (ibias, point) to the figures that differ from QUIET
def printout(changes=None):
    lines = ["Circuit: * spread", ""]
    for point, shift in POINTS:
        for ibias in IBIAS_UA:
            values = dict(zip(FIGURES, QUIET))
            values.update((changes or {}).get((ibias, point), {}))
            lines.append(f"point: ibias {ibias} uA, vin at vmid + {shift} V")
            lines += [f"{name} = {values[name]:e}" for name in FIGURES]
    return "\n".join(lines) + "\n"


def read(text, corner="tt"):
    return corner_points(corner, text, read_figures(text, 0, corner, COUNTS), corner)


class Formulas(unittest.TestCase):
    def test_degenerated_gm(self):
        self.assertAlmostEqual(degenerated_gm(1e-3, 1600) * 1e3, 0.5556, places=4)
        self.assertAlmostEqual(degenerated_gm(4e-3, 500) * 1e3, 4 / 2, places=9)

    def test_output_factor(self):
        self.assertAlmostEqual(output_factor(10e-3, 50), 0.3333, places=4)
        self.assertAlmostEqual(output_factor(30e-3, 50), 0.6, places=9)


class LeadDevices(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)

    def amplifiers(self, **netlist):
        return netlist_amplifiers(write_netlist(self.root / "netlist", **netlist))

    def test_one_device(self):
        amplifiers = self.amplifiers()
        self.assertEqual([device.name for device in amplifiers["en"].lead], ["XMC1"])
        self.assertEqual([device.name for device in amplifiers["ep"].lead], ["XMC2"])
        self.assertEqual(amplifiers["en"].input.name, "XM2")
        self.assertEqual(amplifiers["ep"].resistor.name, "XRD2")
        self.assertEqual(amplifiers["ep"].capacitor.name, "XCC2")

    def test_pair(self):
        amplifiers = self.amplifiers(amp_n=AMP_N_PAIR, amp_p=AMP_P_PAIR)
        self.assertEqual([device.name for device in amplifiers["en"].lead], ["XMC1", "XMC1P"])
        self.assertEqual([device.name for device in amplifiers["ep"].lead], ["XMC2", "XMC2N"])

    def test_vectors_of_the_pair(self):
        block = control_block(self.amplifiers(amp_n=AMP_N_PAIR, amp_p=AMP_P_PAIR))
        self.assertEqual(block[0], ".control")
        self.assertEqual(block[-1], ".endc")
        self.assertIn('set en_lead_gds = "@n.xdut.xen.xmc1_1.nsg13_hv_nmos[gds] + '
                      '@n.xdut.xen.xmc1_2.nsg13_hv_nmos[gds] + @n.xdut.xen.xmc1p_1.nsg13_hv_pmos[gds] + '
                      '@n.xdut.xen.xmc1p_2.nsg13_hv_pmos[gds]"', block)
        self.assertIn('set ep_lead_gds = "@n.xdut.xep.xmc2_1.nsg13_hv_pmos[gds] + '
                      '@n.xdut.xep.xmc2_2.nsg13_hv_pmos[gds] + @n.xdut.xep.xmc2_3.nsg13_hv_pmos[gds] + '
                      '@n.xdut.xep.xmc2n_1.nsg13_hv_nmos[gds] + @n.xdut.xep.xmc2n_2.nsg13_hv_nmos[gds]"',
                      block)
        self.assertIn('set ep_input_gm = "@n.xdut.xep.xm9_1.nsg13_hv_nmos[gm] + '
                      '@n.xdut.xep.xm9_2.nsg13_hv_nmos[gm] + @n.xdut.xep.xm9_3.nsg13_hv_nmos[gm] + '
                      '@n.xdut.xep.xm9_4.nsg13_hv_nmos[gm]"', block)
        self.assertIn('set en_rd = "@n.xdut.xen.xrd1.nr1[r_dc]"', block)
        self.assertIn('set ep_cc = "@c.xdut.xep.xcc2.c1[capacitance]"', block)

    def test_every_finger_is_read(self):
        amplifiers = self.amplifiers()
        self.assertEqual(amplifiers["en"].input.instances, ("XM2_1", "XM2_2", "XM2_3"))
        self.assertEqual(amplifiers["ep"].lead[0].instances, ("XMC2_1", "XMC2_2", "XMC2_3"))
        self.assertEqual(amplifiers["en"].resistor.instances, ("XRD1",))

    def test_one_finger_device(self):
        amp_n = AMP_N.replace(LEAD_N, "XMC1_1 lead vdd out vss sg13_hv_nmos w=2u l=1u ng=1\n")
        block = control_block(self.amplifiers(amp_n=amp_n))
        self.assertIn('set en_lead_gds = "@n.xdut.xen.xmc1_1.nsg13_hv_nmos[gds]"', block)

    # a device in the old form, one instance with ng fingers, has no finger number
    def test_garbled_fingers_fail(self):
        cases = {
            "the old form": (AMP_N.replace(LEAD_N, "XMC1 lead vdd out vss sg13_hv_nmos w=4u l=1u ng=2\n"),
                             "error_amp_n: XMC1 is not the instance of one finger"),
            "no number": (AMP_N.replace("XM2_2 ", "XM2_ "), "error_amp_n: XM2_ is not"),
            "a letter": (AMP_N.replace("XM4_2 ", "XM4_2a "), "error_amp_n: XM4_2a is not"),
            "a gap": (AMP_N.replace("XM2_2 n1 fb tail_b tail_b sg13_hv_pmos w=50u l=0.5u ng=1\n", ""),
                      "error_amp_n: XM2_3 follows 1 fingers of XM2, not 2"),
            "a finger on another node": (AMP_N.replace("XMC1_2 lead vdd out", "XMC1_2 lead vdd n1"),
                                         "error_amp_n: XMC1_2 joins lead vdd n1 vss"),
        }
        for case, (amp_n, message) in cases.items():
            with self.subTest(case=case), self.assertRaisesRegex(StudyError, message):
                self.amplifiers(amp_n=amp_n)

    def test_continuation_line(self):
        amp_p = AMP_P.replace("XMC2_1 lead vss out out sg13_hv_pmos", "XMC2_1 lead vss\n+ out out sg13_hv_pmos")
        self.assertEqual([device.instances for device in self.amplifiers(amp_p=amp_p)["ep"].lead],
                         [("XMC2_1", "XMC2_2", "XMC2_3")])

    def test_no_device_on_the_lead_node(self):
        amp_n = AMP_N.replace(LEAD_N, "")
        with self.assertRaisesRegex(StudyError, "error_amp_n has no device from out to the lead node lead"):
            self.amplifiers(amp_n=amp_n)

    def test_device_to_another_node(self):
        amp_p = AMP_P.replace(" lead vss out out", " lead vss n1 n1")
        with self.assertRaisesRegex(StudyError, "error_amp_p has no device from out to the lead node"):
            self.amplifiers(amp_p=amp_p)

    def test_stray_element_on_the_lead_node(self):
        amp_n = AMP_N.replace("XCC1", "XRX lead vss vss rppd w=1u l=10u\nXCC1")
        with self.assertRaisesRegex(StudyError, "error_amp_n has XRX on the lead node lead"):
            self.amplifiers(amp_n=amp_n)

    def test_no_capacitor_on_vout(self):
        amp_p = AMP_P.replace("XCC2 lead vout", "XCC2 lead vss")
        with self.assertRaisesRegex(StudyError, "error_amp_p has none as capacitor on vout"):
            self.amplifiers(amp_p=amp_p)

    def test_two_devices_on_fb(self):
        amp_n = AMP_N.replace("n2 vin", "n2 fb")
        with self.assertRaisesRegex(StudyError, "error_amp_n has XM1, XM2 as device on fb"):
            self.amplifiers(amp_n=amp_n)


class CornerPoints(unittest.TestCase):
    def test_printout_of_ngspice(self):
        figures = read_figures(FIRST_POINT, 0, "tt")
        self.assertEqual(figures["en_rc_ohm"], [1097.605])
        text = printout().replace(printout().split("point: ibias 7.5 uA")[0], FIRST_POINT)
        points = read(text)
        self.assertEqual(points[0]["ep_cc_pf"], 1.525773)
        self.assertEqual([(point["ibias"], point["point"]) for point in points[:4]],
                         [("5.6", "rest"), ("7.5", "rest"), ("9.4", "rest"), ("5.6", "peak_n")])
        self.assertEqual(points[-1]["point"], "peak_p")

    def test_garbled_values(self):
        for value in ("nan", "-nan", "inf", "1.1O9e+03", "high", ""):
            with self.subTest(value=value):
                text = printout().replace("en_rc_ohm = 1.100000e+03", f"en_rc_ohm = {value}", 1)
                with self.assertRaisesRegex(RunFailed, "not a finite number"):
                    read(text)

    def test_missing_value(self):
        text = printout().replace("ep_cc_pf = 1.530000e+00\n", "", 1)
        with self.assertRaisesRegex(RunFailed, "printed 8 values of ep_cc_pf, not 9"):
            read(text)

    def test_points_out_of_order(self):
        text = printout().replace("vin at vmid + -0.5 V", "vin at vmid + 0.5 V", 1)
        with self.assertRaisesRegex(RunFailed, "not the points of the deck"):
            read(text)

    def test_value_that_is_not_positive(self):
        text = printout({("7.5", "peak_p"): {"ep_rd_ohm": 0.0}})
        with self.assertRaisesRegex(RunFailed, "ep_rd_ohm = 0.0 at 7.5 uA, peak_p, which must be positive"):
            read(text)


# loop rows with every ratio at 1 but the figures given, keyed by (loop, corner, ibias, point)
def rows(changes):
    made = []
    for loop in loop_spread.LOOPS:
        for corner in CORNERS:
            for point, _ in POINTS:
                for ibias in IBIAS_UA:
                    row = {"loop": loop, "corner": corner, "ibias": ibias, "point": point,
                           "factor": 0.3, "rc_ohm": 1000.0, "gm_in_ms": 1.0, "cc_pf": 1.0}
                    row.update(changes.get((loop, corner, ibias, point), {}))
                    made.append(row)
    return made


class Ratios(unittest.TestCase):
    def assertRatios(self, found, expected):
        self.assertEqual(found[0], expected[0])
        for value, ratio in zip(found[1:], expected[1:], strict=True):
            self.assertAlmostEqual(value, ratio, places=12)

    def test_peak_over_rest(self):
        for rest, peak in ((0.3, 0.6), (0.6, 0.3)):
            with self.subTest(rest=rest, peak=peak):
                swing, _, _ = ratios(rows({
                    ("loop_n", "ss", "7.5", "rest"): {"factor": rest, "rc_ohm": 1000 * peak},
                    ("loop_n", "ss", "7.5", "peak_n"): {"factor": peak, "rc_ohm": 1000 * rest},
                    ("loop_n", "ss", "7.5", "peak_p"): {"factor": 0.9, "rc_ohm": 9000.0},
                    ("loop_p", "ff", "9.4", "peak_p"): {"factor": 3 * rest, "rc_ohm": 500.0},
                    ("loop_p", "ff", "9.4", "peak_n"): {"factor": 0.01, "rc_ohm": 7000.0},
                }))
                found = {row[:4]: row[3:] for row in swing}
                self.assertEqual(len(swing), 2 * len(CORNERS) * len(IBIAS_UA))
                self.assertRatios(found[("loop_n", "peak_n", "ss", "7.5")], ("7.5", peak / rest, rest / peak))
                self.assertRatios(found[("loop_p", "peak_p", "ff", "9.4")], ("9.4", 3 * rest / 0.3, 0.5))
                self.assertRatios(found[("loop_n", "peak_n", "tt", "7.5")], ("7.5", 1.0, 1.0))

    def test_ff_over_ss(self):
        for ff, ss in ((2.0, 1.0), (1.0, 2.0)):
            with self.subTest(ff=ff, ss=ss):
                _, spread, _ = ratios(rows({
                    ("loop_p", "ff", "5.6", "rest"): {"gm_in_ms": ff, "factor": 0.1 * ss, "cc_pf": ss},
                    ("loop_p", "ss", "5.6", "rest"): {"gm_in_ms": ss, "factor": 0.1 * ff, "cc_pf": ff},
                    ("loop_p", "ff", "5.6", "peak_p"): {"gm_in_ms": 9.0, "factor": 0.9},
                    ("loop_p", "tt", "5.6", "rest"): {"gm_in_ms": 7.0, "cc_pf": 7.0},
                }))
                found = {row[:2]: row[1:] for row in spread}
                self.assertRatios(found[("loop_p", "5.6")], ("5.6", ff / ss, ss / ff, ss / ff))
                self.assertRatios(found[("loop_n", "5.6")], ("5.6", 1.0, 1.0, 1.0))

    def test_high_over_low_ibias(self):
        for high, low in ((1.5, 1.0), (1.0, 1.5)):
            with self.subTest(high=high, low=low):
                _, _, bias = ratios(rows({
                    ("loop_n", "tt", "9.4", "rest"): {"gm_in_ms": high, "factor": 0.3 * low},
                    ("loop_n", "tt", "5.6", "rest"): {"gm_in_ms": low, "factor": 0.3 * high},
                    ("loop_n", "tt", "7.5", "rest"): {"gm_in_ms": 5.0, "factor": 0.5},
                    ("loop_n", "ff", "9.4", "rest"): {"gm_in_ms": 8.0},
                    ("loop_n", "tt", "9.4", "peak_n"): {"gm_in_ms": 9.0},
                }))
                self.assertRatios(bias[0], ("loop_n", high / low, low / high))
                self.assertRatios(bias[1], ("loop_p", 1.0, 1.0))

    def test_corners_not_run(self):
        only_tt = [row for row in rows({}) if row["corner"] == "tt"]
        swing, spread, bias = ratios(only_tt)
        self.assertEqual(len(swing), 2 * len(IBIAS_UA))
        self.assertIsNone(spread)
        self.assertIsNotNone(bias)
        self.assertIsNone(ratios([row for row in rows({}) if row["corner"] == "ss"])[2])


class Study(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        self.netlist = write_netlist(self.fake.root / "netlist")
        self.out = self.fake.root / "out"

    def prints(self, changes=None):
        for corner in CORNERS:
            self.fake.prints(corner, printout((changes or {}).get(corner)))

    def main(self, *options):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            loop_spread.main(["--netlist", str(self.netlist), "--out", str(self.out), "--jobs", "2",
                              *options])
        return printed.getvalue()

    def test_tables(self):
        self.prints({"ss": {("9.4", "peak_n"): {"mn_gm_ms": 30.0, "en_rc_ohm": 1650.0}}})
        text = self.main()
        self.assertEqual(text, (self.out / "summary.txt").read_text())
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("RD is r_dc"))
        self.assertTrue(lines[2].startswith("loop_n: error_amp_n (en) drives MN"))
        self.assertIn("R_C of MC1, C_C CC1", lines[2])
        self.assertEqual(lines[3].split()[:6], ["corner", "ibias", "uA", "point", "gate", "V"])
        self.assertEqual(lines[4 + 9 + 5].split(),
                         ["ss", "9.4", "peak_n", "0.800", "30.000", "0.600", "1.300", "960", "0.800",
                          "1650", "0.990"])
        self.assertIn("loop_n peak_n ss          9.4  1.800  1.500", lines)
        self.assertIn("loop_n      9.4  1.000  1.000  1.000", lines)
        self.assertEqual(lines[-2:], ["loop_n  1.000  1.000", "loop_p  1.000  1.000"])

    def test_deck(self):
        self.prints()
        self.main("--corners", "ff")
        deck = (self.out / "ff/run.sp").read_text()
        self.assertTrue(deck.startswith("* spread at ff\n"))
        self.assertIn('set en_lead_gds = "@n.xdut.xen.xmc1_1.nsg13_hv_nmos[gds] + '
                      '@n.xdut.xen.xmc1_2.nsg13_hv_nmos[gds]"', deck)
        self.assertLess(deck.index(".endc"), deck.index("foreach shift 0 -0.5 0.5"))
        self.assertFalse((self.out / "tt").exists())

    def test_one_corner(self):
        self.prints()
        lines = self.main("--corners", "ss").splitlines()
        self.assertIn("not made, because ff and ss were not both run", lines)
        self.assertIn("not made, because tt was not run", lines)

    def test_failed_run_fails_the_study(self):
        good = printout()
        cases = {
            "a missing value": good.replace("en_input_gm_ms = 1.300000e+00\n", "", 1),
            "a nan": good.replace("mp_gm_ms = 8.000000e+00", "mp_gm_ms = nan", 1),
            "text": good.replace("gate_p_v = 8.000000e-01", "gate_p_v = low", 1),
            "an error line": good + "Error: no such device or model name n.xdut.xen.xmc1_2.nsg13_hv_nmos\n",
            "an abort": good + "op simulation(s) aborted\n",
            "eight points": good.rpartition("point: ibias")[0],
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                self.prints()
                self.fake.prints("ss", text)
                self.out.mkdir(exist_ok=True)
                (self.out / "summary.txt").write_text("old\n")
                with self.assertRaises(SystemExit) as caught:
                    self.main()
                self.assertIn("loop_spread: ss: ngspice in ", str(caught.exception.code))
                self.assertFalse((self.out / "summary.txt").exists())

    def test_exit_code(self):
        self.prints()
        with mock.patch.dict(os.environ, FAKE_CODE="1"):
            with self.assertRaises(SystemExit) as caught:
                self.main()
        self.assertIn("exited with 1", str(caught.exception.code))

    def test_netlist_without_a_lead_device(self):
        self.prints()
        amp_p = AMP_P.replace(LEAD_P, "")
        write_netlist(self.netlist, amp_p=amp_p)
        with self.assertRaises(SystemExit) as caught:
            self.main()
        self.assertIn("error_amp_p has no device from out to the lead node", str(caught.exception.code))
        self.assertFalse(self.out.exists())

    def test_missing_netlist(self):
        (self.netlist / "line_driver.spice").unlink()
        with self.assertRaises(SystemExit) as caught:
            self.main()
        self.assertIn("line_driver.spice does not exist", str(caught.exception.code))


if __name__ == "__main__":
    unittest.main()
