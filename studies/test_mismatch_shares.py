import math
import unittest

from mismatch_shares import (StudyError, mechanism_lines, offset_netlist, point_current, quiet_netlist,
                             spread, unexplained_sigma)

AMPLIFIER = """.subckt error_amp_n vdd vss vin fb out cascode vbias vout
XM1 n2 vin tail_a tail_a sg13_hv_pmos w=568u l=0.5u ng=284
XM2 n1 fb tail_b tail_b sg13_hv_pmos w=568u l=0.5u ng=284
XRD1 tail_a tail_b vss rppd w=1u l=3.46u
XM3 n1 n1 vss vss sg13_hv_nmos w=42u l=1u ng=21
.ends error_amp_n
"""

TOP = """.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Xen vdd vss vin fb_n gate_n cascode_n vbias1 vout error_amp_n
Xep vdd vss vin fb_p gate_p cascode_p ibias vout error_amp_p
.ends line_driver
"""


class Netlists(unittest.TestCase):
    def test_only_the_group_keeps_its_draws(self):
        files = quiet_netlist({"error_amp_n.spice": AMPLIFIER}, {"error_amp_n.spice": ("XM2",)})
        lines = files["error_amp_n.spice"].splitlines()
        self.assertTrue(lines[1].endswith("ng=284 mm_ok=0"))
        self.assertTrue(lines[2].endswith("ng=284"))
        self.assertTrue(lines[3].endswith("l=3.46u"))
        self.assertTrue(lines[4].endswith("ng=21 mm_ok=0"))

    def test_missing_instance_fails(self):
        with self.assertRaises(StudyError):
            quiet_netlist({"error_amp_n.spice": AMPLIFIER}, {"error_amp_n.spice": ("XM9",)})
        with self.assertRaises(StudyError):
            quiet_netlist({"error_amp_n.spice": AMPLIFIER}, {"error_amp_p.spice": ("XM1",)})

    def test_instance_with_its_own_switch_fails(self):
        text = AMPLIFIER.replace("ng=21", "ng=21 mm_ok=1")
        with self.assertRaises(StudyError):
            quiet_netlist({"error_amp_n.spice": text}, {"error_amp_n.spice": ("XM1",)})

    def test_offset_sits_in_series_with_one_feedback_gate(self):
        files = offset_netlist({"line_driver.spice": TOP}, "fb_p", -1e-3)
        lines = files["line_driver.spice"].splitlines()
        self.assertEqual(lines[1], "Xen vdd vss vin fb_n gate_n cascode_n vbias1 vout error_amp_n")
        self.assertEqual(lines[2], "Xep vdd vss vin fb_p_offset gate_p cascode_p ibias vout error_amp_p")
        self.assertEqual(lines[3], "Voffset fb_p_offset fb_p dc -0.001")

    def test_offset_without_its_port_fails(self):
        with self.assertRaises(StudyError):
            offset_netlist({"line_driver.spice": TOP.replace("vin fb_n", "vin vout")}, "fb_n", 1e-3)
        with self.assertRaises(StudyError):
            offset_netlist({}, "fb_n", 1e-3)

    def test_mechanism_silences_the_other_three(self):
        lines = mechanism_lines("dl")
        self.assertEqual(len(lines), 6)
        self.assertIn(".param sg13g2_hv_pmos_delvto_mm=0", lines)
        self.assertNotIn(".param sg13g2_hv_nmos_dl_mm=0", lines)
        with self.assertRaises(StudyError):
            mechanism_lines("tox")


class Figures(unittest.TestCase):
    def test_point_is_picked_by_ibias(self):
        self.assertEqual(point_current({"iq_point_ma": [1.9, 2.4, 2.9]}, 9.4, "run"), 2.9)
        self.assertEqual(point_current({"iq_point_ma": [2.9, 2.4, 1.9]}, 9.4, "run"), 1.9)
        self.assertEqual(point_current({"iq_point_ma": [2.9, 2.4, 1.9]}, 5.6, "run"), 2.9)

    def test_short_or_garbled_points_fail(self):
        for points in ([1.9, 2.4], [1.9, 2.4, 2.9, 3.0], [1.9, math.nan, 2.9], []):
            with self.subTest(points=points), self.assertRaises(StudyError):
                point_current({"iq_point_ma": points}, 9.4, "run")
        with self.assertRaises(StudyError):
            point_current({}, 9.4, "run")

    def test_sample_sigma_by_hand(self):
        for values in ([2, 4, 4, 4, 5, 5, 7, 9], [9, 7, 5, 5, 4, 4, 4, 2]):
            mean, sigma = spread(values)
            self.assertAlmostEqual(mean, 5.0)
            self.assertAlmostEqual(sigma, math.sqrt(32 / 7))

    def test_one_or_unfinite_value_fails(self):
        for values in ([3.0], [], [2.0, math.inf]):
            with self.subTest(values=values), self.assertRaises(StudyError):
                spread(values)

    def test_unexplained_share_by_hand(self):
        self.assertAlmostEqual(unexplained_sigma(5.0, [3.0]), 4.0)
        self.assertAlmostEqual(unexplained_sigma(5.0, [3.0, 4.0]), 0.0)
        self.assertAlmostEqual(unexplained_sigma(3.0, [4.0]), -math.sqrt(7.0))


if __name__ == "__main__":
    unittest.main()
