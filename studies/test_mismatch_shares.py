import contextlib
import io
import math
import unittest

import mismatch_shares
from mismatch_shares import (GROUPS, StudyError, mechanism_lines, offset_netlist, point_current,
                             quiet_netlist, spread, unexplained_sigma)
from test_iq_control import CELL
from test_tt_iq import PRINTOUT, FakeNgspice


# a cell written one instance a device, redrawn one instance a finger as the netlist writer
# draws it
def per_finger(text):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_hv_"):
            params = dict(field.split("=") for field in fields[6:])
            count = int(params["ng"])
            width = float(params["w"][:-1]) / count
            lines += [f"{fields[0]}_{finger} {' '.join(fields[1:6])} w={width:g}u l={params['l']} ng=1"
                      for finger in range(1, count + 1)]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


AMPLIFIER = """.subckt error_amp_n vdd vss vin fb out ref vbias vout
XM1 n2 vin tail_a tail_a sg13_hv_pmos w=568u l=0.5u ng=284
XM2 n1 fb tail_b tail_b sg13_hv_pmos w=568u l=0.5u ng=284
XRD1 tail_a tail_b vss rppd w=1u l=3.46u
XM3 n1 n1 vss vss sg13_hv_nmos w=42u l=1u ng=21
XM3B n2 n2 vss vss sg13_hv_nmos w=42u l=1u ng=21
XM4 out n1 vss vss sg13_hv_nmos w=84u l=1u ng=42
XM5A tail_a vbias vdd vdd sg13_hv_pmos w=750u l=2u ng=375
XM5B tail_b vbias vdd vdd sg13_hv_pmos w=750u l=2u ng=375
XM6 cascode vbias vdd vdd sg13_hv_pmos w=1500u l=2u ng=750
XM6C out vin cascode cascode sg13_hv_pmos w=852u l=0.5u ng=426
XRA1 out ref vss rppd w=1u l=54u
XMC1 lead vdd out vss sg13_hv_nmos w=4u l=1u ng=2
XMC1P lead vss out out sg13_hv_pmos w=46u l=1u ng=23
XCC1 lead vout cap_cmim w=25.35u l=25.35u
.ends error_amp_n
"""

AMPLIFIER_P = """.subckt error_amp_p vdd vss vin fb out ref vbias vout
XM8 n2 vin tail_a vss sg13_hv_nmos w=360u l=0.5u ng=180
XM9 n1 fb tail_b vss sg13_hv_nmos w=360u l=0.5u ng=180
XM10 n1 n1 vdd vdd sg13_hv_pmos w=88u l=1u ng=44
XM10B n2 n2 vdd vdd sg13_hv_pmos w=88u l=1u ng=44
XM11 out n1 vdd vdd sg13_hv_pmos w=176u l=1u ng=88
XM12A tail_a vbias vss vss sg13_hv_nmos w=500u l=2u ng=250
XM12B tail_b vbias vss vss sg13_hv_nmos w=500u l=2u ng=250
XRD2 tail_a tail_b vss rppd w=1u l=1.205u
XM13 cascode vbias vss vss sg13_hv_nmos w=1000u l=2u ng=500
XM13C out vin cascode vss sg13_hv_nmos w=540u l=0.5u ng=270
XRA2 out ref vss rppd w=1u l=19.25u
XMC2 lead vss out out sg13_hv_pmos w=20u l=1u ng=10
XCC2 lead vout cap_cmim w=32.775u l=32.775u
.ends error_amp_p
"""

OUTPUT = """.subckt output_pair vout gate_n gate_p vdd vss
XMN vout gate_n vss vss sg13_hv_nmos w=200u l=0.45u ng=20
XMP vout gate_p vdd vdd sg13_hv_pmos w=600u l=0.4u ng=60
.ends output_pair
"""

BIAS = """.subckt bias_network vdd vss ibias vmid vbias1
XMB1 ibias ibias vss vss sg13_hv_nmos w=20u l=2u ng=10
XMB2 sink ibias vss vss sg13_hv_nmos w=10u l=2u ng=5
XMB3 vbias1 vmid sink vss sg13_hv_nmos w=10u l=2u ng=5
XMB4 vbias1 vbias1 vdd vdd sg13_hv_pmos w=30u l=2u ng=15
.ends bias_network
"""

TOP = """.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Xen vdd vss vin fb_n gate_n ref_n vbias1 vout error_amp_n
Xep vdd vss vin fb_p gate_p ref_p ibias vout error_amp_p
Xiq vdd vss vbias1 ibias ref_n ref_p iq_control
.ends line_driver
"""

AMPLIFIER, AMPLIFIER_P, OUTPUT, BIAS = (per_finger(cell) for cell in (AMPLIFIER, AMPLIFIER_P, OUTPUT, BIAS))

CELLS = {"error_amp_n.spice": AMPLIFIER, "error_amp_p.spice": AMPLIFIER_P, "iq_control.spice": CELL,
         "output_pair.spice": OUTPUT, "bias_network.spice": BIAS, "line_driver.spice": TOP}


def device(line):
    return line.split()[0].rsplit("_", 1)[0]


# devices of which every finger is quiet, and those of which some finger is
def quiet(text):
    mos = [line for line in text.splitlines() if " sg13_hv_" in line]
    some = {device(line) for line in mos if line.endswith(" mm_ok=0")}
    drawn = {device(line) for line in mos if not line.endswith(" mm_ok=0")}
    if some & drawn:
        raise AssertionError(f"{sorted(some & drawn)} have quiet and drawing fingers")
    return some


class Netlists(unittest.TestCase):
    def test_only_the_group_keeps_its_draws(self):
        files = quiet_netlist({"error_amp_n.spice": AMPLIFIER}, {"error_amp_n.spice": ("XM2",)})
        lines = files["error_amp_n.spice"].splitlines()
        self.assertEqual(len(lines), len(AMPLIFIER.splitlines()))
        self.assertEqual(lines[1], "XM1_1 n2 vin tail_a tail_a sg13_hv_pmos w=2u l=0.5u ng=1 mm_ok=0")
        self.assertEqual(lines[284], "XM1_284 n2 vin tail_a tail_a sg13_hv_pmos w=2u l=0.5u ng=1 mm_ok=0")
        self.assertEqual(lines[285], "XM2_1 n1 fb tail_b tail_b sg13_hv_pmos w=2u l=0.5u ng=1")
        self.assertEqual(lines[568], "XM2_284 n1 fb tail_b tail_b sg13_hv_pmos w=2u l=0.5u ng=1")
        self.assertEqual(lines[569], "XRD1 tail_a tail_b vss rppd w=1u l=3.46u")
        self.assertTrue(lines[570].startswith("XM3_1 ") and lines[570].endswith("ng=1 mm_ok=0"))
        self.assertEqual(quiet(files["error_amp_n.spice"]),
                         {"XM1", "XM3", "XM3B", "XM4", "XM5A", "XM5B", "XM6", "XM6C", "XMC1", "XMC1P"})

    def test_missing_instance_fails(self):
        with self.assertRaises(StudyError):
            quiet_netlist({"error_amp_n.spice": AMPLIFIER}, {"error_amp_n.spice": ("XM9",)})
        with self.assertRaises(StudyError):
            quiet_netlist({"error_amp_n.spice": AMPLIFIER}, {"error_amp_p.spice": ("XM1",)})

    def test_instance_with_its_own_switch_fails(self):
        text = AMPLIFIER.replace("l=1u ng=1\n", "l=1u ng=1 mm_ok=1\n")
        with self.assertRaisesRegex(StudyError, "XM3_1 already sets mm_ok"):
            quiet_netlist({"error_amp_n.spice": text}, {"error_amp_n.spice": ("XM1",)})

    def test_every_finger_of_a_group_draws(self):
        files = quiet_netlist(CELLS, {"output_pair.spice": ("XMN",)})
        lines = files["output_pair.spice"].splitlines()
        self.assertEqual([line.split()[0] for line in lines if not line.endswith("mm_ok=0")][1:-1],
                         [f"XMN_{finger}" for finger in range(1, 21)])
        self.assertEqual(quiet(files["output_pair.spice"]), {"XMP"})

    # a device in the old form, one instance with ng fingers, has no finger number
    def test_garbled_finger_fails(self):
        cases = {
            "the old form": OUTPUT.replace(
                "".join(f"XMN_{finger} vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1\n"
                        for finger in range(1, 21)),
                "XMN vout gate_n vss vss sg13_hv_nmos w=200u l=0.45u ng=20\n"),
            "no number": OUTPUT.replace("XMP_7 ", "XMP_ "),
            "a gap": OUTPUT.replace("XMN_3 vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1\n", ""),
            "another gate": OUTPUT.replace("XMP_60 vout gate_p", "XMP_60 vout gate_n"),
        }
        for case, text in cases.items():
            with self.subTest(case=case), self.assertRaisesRegex(StudyError, "^output_pair.spice: XM"):
                quiet_netlist(dict(CELLS, **{"output_pair.spice": text}), {"output_pair.spice": ("XMN",)})

    def test_offset_sits_in_series_with_one_feedback_gate(self):
        files = offset_netlist({"line_driver.spice": TOP}, "fb_p", -1e-3)
        lines = files["line_driver.spice"].splitlines()
        self.assertEqual(lines[1], "Xen vdd vss vin fb_n gate_n ref_n vbias1 vout error_amp_n")
        self.assertEqual(lines[2], "Xep vdd vss vin fb_p_offset gate_p ref_p ibias vout error_amp_p")
        self.assertEqual(lines[3], "Voffset fb_p_offset fb_p dc -0.001")
        self.assertEqual(lines[4], "Xiq vdd vss vbias1 ibias ref_n ref_p iq_control")

    def test_offset_without_its_port_fails(self):
        with self.assertRaises(StudyError):
            offset_netlist({"line_driver.spice": TOP.replace("vin fb_n", "vin vout")}, "fb_n", 1e-3)
        with self.assertRaises(StudyError):
            offset_netlist({}, "fb_n", 1e-3)

    def test_control_groups_hold_their_reference_diodes(self):
        for group, drawn, silent in (("en_control", {"XM7", "XMD1"}, {"XM14", "XMD2"}),
                                     ("ep_control", {"XM14", "XMD2"}, {"XM7", "XMD1"})):
            with self.subTest(group=group):
                file, names = GROUPS[group]
                text = quiet_netlist(CELLS, {file: names})["iq_control.spice"]
                self.assertEqual(quiet(text), silent)
                self.assertEqual({device(line) for line in text.splitlines()[1:-1]} - silent, drawn)

    def test_source_groups_hold_their_cascodes(self):
        for group, file, drawn in (("en_source", "error_amp_n.spice", {"XM5A", "XM5B", "XM6", "XM6C"}),
                                   ("ep_source", "error_amp_p.spice",
                                    {"XM12A", "XM12B", "XM13", "XM13C"})):
            with self.subTest(group=group):
                files = quiet_netlist(CELLS, {file: GROUPS[group][1]})
                text = files[file]
                mos = {device(line) for line in text.splitlines() if " sg13_hv_" in line}
                self.assertEqual(mos - quiet(text), drawn)

    def test_every_group_is_found_and_every_device_is_in_a_group(self):
        everything = {}
        for file, names in GROUPS.values():
            everything[file] = everything.get(file, ()) + names
        files = quiet_netlist(CELLS, everything)
        self.assertEqual([file for file, text in files.items() if quiet(text)], [])

    def test_cell_without_its_diode_fails(self):
        old = CELL.replace("XMD1", "XM7B")
        with self.assertRaisesRegex(StudyError, "XMD1"):
            quiet_netlist(dict(CELLS, **{"iq_control.spice": old}), {"iq_control.spice": ("XM7", "XMD1")})

    def test_mechanism_silences_the_other_three(self):
        lines = mechanism_lines("dl")
        self.assertEqual(len(lines), 6)
        self.assertIn(".param sg13g2_hv_pmos_delvto_mm=0", lines)
        self.assertNotIn(".param sg13g2_hv_nmos_dl_mm=0", lines)
        with self.assertRaises(StudyError):
            mechanism_lines("tox")


class Main(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        self.source = self.fake.root / "source"
        self.source.mkdir()
        for file, text in CELLS.items():
            (self.source / file).write_text(text)
        self.out = self.fake.root / "out"

    # every offset run prints the same current, so the run ends at the zero slope
    def test_corner_reaches_every_deck(self):
        for name in ("seed_4001", "seed_4002", "run"):
            self.fake.prints(name, PRINTOUT)
        with self.assertRaisesRegex(StudyError, "does not move with an offset"):
            mismatch_shares.main(["--netlist", str(self.source), "--out", str(self.out),
                                  "--corner", "ss", "--seeds", "2", "--jobs", "2"])
        seed = (self.out / "group_en_control/seed_4002/run.sp").read_text()
        self.assertIn("cornerMOShv.lib mos_ss_mismatch\n", seed)
        self.assertIn(".temp 85\n", seed)
        offset = (self.out / "offset_fb_p_down/run/run.sp").read_text()
        self.assertIn("cornerMOShv.lib mos_ss\n", offset)
        self.assertIn("cornerRES.lib res_wcs\n", offset)
        netlist = (self.out / "group_en_control/netlist/iq_control.spice").read_text()
        self.assertEqual(quiet(netlist), {"XM14", "XMD2"})

    def test_one_seed_or_unknown_corner_is_refused(self):
        for options in (["--seeds", "1"], ["--corner", "sf"]):
            with self.subTest(options=options), contextlib.redirect_stderr(io.StringIO()):
                with self.assertRaises(SystemExit) as caught:
                    mismatch_shares.main(["--netlist", str(self.source), "--out", str(self.out),
                                          *options])
                self.assertEqual(caught.exception.code, 2)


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
