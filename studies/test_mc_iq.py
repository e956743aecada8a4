import contextlib
import io
import shutil
import tempfile
import unittest
from pathlib import Path

import mc_iq
from mc_iq import FORMS, FormError, netlist_form
from test_tt_iq import PRINTOUT, FakeNgspice, two_points
from tt_iq import ROOT

# cuts of the built netlist in both forms: EN's input pair of three fingers, its one-finger lead
# device, the resistor and capacitor, and the output pair
CASES = ROOT / "tests/cases"
PER_DEVICE = CASES / "mc_netlist_device"
PER_FINGER = CASES / "mc_netlist_finger"


def printout(iq_ma):
    return PRINTOUT.replace("iq_ma = 2.907180e+00", f"iq_ma = {iq_ma}")


class Seeds(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)

    def main(self, seeds, *options, netlist=PER_FINGER):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            mc_iq.main(["--netlist", str(netlist), "--out", str(self.fake.root / "out"),
                        "--seeds", str(seeds), "--jobs", "2", *options])
        return printed.getvalue()

    def refused(self, *options):
        with contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(SystemExit) as caught:
                self.main(*options)
        self.assertEqual(caught.exception.code, 2)

    def test_summary_by_hand(self):
        for values in (("2", "4", "9"), ("9", "4", "2")):
            with self.subTest(values=values):
                for seed, value in enumerate(values, mc_iq.FIRST_SEED):
                    self.fake.prints(f"seed_{seed}", printout(value))
                self.assertEqual(self.main(3), "iq_ma at tt, one instance per finger, over 3 seeds "
                                 "from 2001: mean 5.0000, sigma 3.6056, least 2.0000, greatest 9.0000\n")

    def test_summary_names_the_form(self):
        for netlist, form in ((PER_DEVICE, "one instance per device"), (PER_FINGER, "one instance per finger")):
            with self.subTest(form=form):
                for seed in (2001, 2002):
                    self.fake.prints(f"seed_{seed}", printout("3"))
                printed = self.main(2, netlist=netlist)
                self.assertTrue(printed.startswith(f"iq_ma at tt, {form}, over 2 seeds from 2001: "), printed)
                deck = (self.fake.root / "out/seed_2002/run.sp").read_text()
                self.assertIn(f".include {netlist.resolve() / 'line_driver.spice'}\n", deck)

    def test_garbled_netlist_fails_before_any_run(self):
        folder = Path(tempfile.mkdtemp(dir=self.fake.root))
        shutil.copytree(PER_FINGER, folder, dirs_exist_ok=True)
        (folder / "output_pair.spice").unlink()
        with self.assertRaises(SystemExit) as caught:
            self.main(2, netlist=folder)
        self.assertIn("mc_iq: cannot read ", str(caught.exception.code))
        self.assertFalse((self.fake.root / "out").exists())

    def test_corner_sets_the_mismatch_library(self):
        cases = {
            "tt": ("mos_tt_mismatch", "res_typ", "cap_typ", ".temp 27\n", "vdd=3.3 "),
            "ss": ("mos_ss_mismatch", "res_wcs", "cap_wcs", ".temp 85\n", "vdd=3 "),
            "ff": ("mos_ff_mismatch", "res_bcs", "cap_bcs", ".temp -40\n", "vdd=3.6 "),
        }
        for corner, expected in cases.items():
            with self.subTest(corner=corner):
                for seed in (2001, 2002):
                    self.fake.prints(f"seed_{seed}", printout(str(seed - 1998)))
                printed = self.main(2, "--corner", corner)
                self.assertTrue(printed.startswith(f"iq_ma at {corner}, one instance per finger, over 2 "
                                                   f"seeds from 2001: "))
                deck = (self.fake.root / "out/seed_2002/run.sp").read_text()
                for text in expected:
                    self.assertIn(text, deck)
                self.assertIn(".option seed=2002\n", deck)

    def test_unknown_corner_is_refused(self):
        self.refused(2, "--corner", "sf")

    def test_first_seed(self):
        for first in (1, 7):
            with self.subTest(first=first):
                for seed in (first, first + 1):
                    self.fake.prints(f"seed_{seed}", printout("3"))
                printed = self.main(2, "--first-seed", str(first))
                self.assertTrue(printed.startswith(f"iq_ma at tt, one instance per finger, over 2 seeds "
                                                   f"from {first}: "))
                deck = (self.fake.root / f"out/seed_{first + 1}/run.sp").read_text()
                self.assertIn(f".option seed={first + 1}\n", deck)

    def test_seed_zero_is_refused(self):
        self.refused(2, "--first-seed", "0")

    def test_failed_seed_fails_the_run(self):
        cases = {
            "an error line": PRINTOUT + "Error: no such vector i(vdd)\n",
            "an abort": PRINTOUT + "run simulation(s) aborted\n",
            "two points": two_points(),
            "a nan": printout("nan"),
        }
        for case, text in cases.items():
            with self.subTest(case=case):
                self.fake.prints("seed_2001", printout("2.5"))
                self.fake.prints("seed_2002", text)
                self.fake.prints("seed_2003", printout("2.7"))
                with self.assertRaises(SystemExit) as caught:
                    self.main(3)
                self.assertIn("mc_iq: seed 2002: ngspice in ", str(caught.exception.code))

    def test_one_seed_is_refused(self):
        self.refused(1)


class Summary(unittest.TestCase):
    LINE = ("iq_ma at tt, one instance per finger, over 30 seeds from 2001: mean 3.0259, sigma 0.6424, "
            "least 2.2503, greatest 4.4988")

    def test_round_trip(self):
        for corner in ("tt", "ss", "ff"):
            for form in FORMS:
                with self.subTest(corner=corner, form=form):
                    line = mc_iq.summary([2.0, 4.0, 9.0], 2001, corner, form)
                    self.assertEqual(mc_iq.read_summary(line + "\n"),
                                     {"corner": corner, "form": form, "seeds": 3, "first_seed": 2001,
                                      "mean": 5.0, "sigma": 3.6056, "least": 2.0, "greatest": 9.0})

    def test_least_and_greatest_in_either_order(self):
        for values in ([2.0, 4.0, 9.0], [9.0, 4.0, 2.0]):
            with self.subTest(values=values):
                figures = mc_iq.read_summary(mc_iq.summary(values, 2001, "ff", FORMS[1]))
                self.assertEqual((figures["least"], figures["greatest"]), (2.0, 9.0))

    def test_spread_of_nothing(self):
        line = ("iq_ma at ss, one instance per device, over 2 seeds from 2001: mean 3.0259, sigma 0.0000, "
                "least 3.0259, greatest 3.0259")
        self.assertEqual(mc_iq.read_summary(line)["sigma"], 0.0)

    def test_two_seeds_from_seed_one(self):
        line = self.LINE.replace("30 seeds from 2001", "2 seeds from 1")
        self.assertEqual(mc_iq.read_summary(line)["first_seed"], 1)

    def test_line_of_make_mc(self):
        self.assertEqual(mc_iq.read_summary(self.LINE)["sigma"], 0.6424)

    def test_garbled_or_short_lines(self):
        for line in ("", "iq_ma over 30 seeds from 2001: mean 3.0259, sigma 0.6424",
                     self.LINE.replace("sigma", "sigma:"), self.LINE.replace("0.6424", "nan"),
                     self.LINE.replace("0.6424", "0.64,24"), self.LINE.replace("30 seeds", "1 seeds"),
                     self.LINE.replace("least 2.2503", "least 3.2503"), self.LINE + " extra",
                     self.LINE.replace("at tt, ", ""), self.LINE.replace("at tt", "at sf"),
                     self.LINE.replace(", one instance per finger", ""),
                     self.LINE.replace("per finger", "per fingers"),
                     self.LINE.replace("one instance per finger", "one instance per cell"),
                     self.LINE.replace("at tt", "at TT"), self.LINE.replace("from 2001", "from 0"),
                     self.LINE.replace("30 seeds", "2 seeds").replace("2.2503", "3.0260"),
                     "Traceback (most recent call last):"):
            with self.subTest(line=line):
                with self.assertRaises(ValueError):
                    mc_iq.read_summary(line)


class Form(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)

    # a copy of one of the cases with one file edited
    def edited(self, case, file, old, new):
        folder = self.root / f"netlist_{len(list(self.root.iterdir()))}"
        shutil.copytree(case, folder)
        text = (folder / file).read_text()
        self.assertIn(old, text)
        (folder / file).write_text(text.replace(old, new))
        return folder

    def fails(self, folder, says):
        with self.assertRaises(FormError) as caught:
            netlist_form(folder)
        self.assertIn(says, str(caught.exception))

    def test_both_forms(self):
        self.assertEqual(netlist_form(PER_DEVICE), "one instance per device")
        self.assertEqual(netlist_form(PER_FINGER), "one instance per finger")

    def test_one_finger_in_either_form(self):
        # XMC1 is one finger: XMC1 ng=1 among devices, XMC1_1 among fingers
        self.assertIn("XMC1 lead", (PER_DEVICE / "error_amp_n.spice").read_text())
        self.assertIn("XMC1_1 lead", (PER_FINGER / "error_amp_n.spice").read_text())
        alone = self.edited(PER_FINGER, "error_amp_n.spice", "XMC1_1 ", "XMC1 ")
        self.fails(alone, "mixes one instance per finger (XM1_1 in error_amp_n.spice) with one per "
                          "device (XMC1 in error_amp_n.spice)")

    def test_mixed_forms_fail(self):
        device_pair = self.edited(PER_FINGER, "output_pair.spice",
                                  "XMN_1 vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1\n"
                                  "XMN_2 vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1\n",
                                  "XMN vout gate_n vss vss sg13_hv_nmos w=20u l=0.45u ng=2\n")
        self.fails(device_pair, "with one per device (XMN in output_pair.spice)")
        many = self.edited(PER_FINGER, "output_pair.spice", "XMN_2 vout gate_n vss vss sg13_hv_nmos w=10u l=0.45u ng=1",
                           "XMN_2 vout gate_n vss vss sg13_hv_nmos w=20u l=0.45u ng=2")
        self.fails(many, "with one per device (XMN_2 in output_pair.spice)")
        finger_in_devices = self.edited(PER_DEVICE, "output_pair.spice", "XMP vout gate_p vdd vdd sg13_hv_pmos w=30u l=0.4u ng=3",
                                        "XMP_1 vout gate_p vdd vdd sg13_hv_pmos w=30u l=0.4u ng=1")
        self.fails(finger_in_devices, "mixes one instance per finger (XMP_1 in output_pair.spice)")

    def test_fingers_that_do_not_make_a_device_fail(self):
        gap = self.edited(PER_FINGER, "error_amp_n.spice",
                          "XM1_2 n2 vin tail_a tail_a sg13_hv_pmos w=2u l=0.5u ng=1\n", "")
        self.fails(gap, "XM1_3 follows 1 fingers of XM1, not 2")
        wider = self.edited(PER_FINGER, "output_pair.spice", "XMP_3 vout gate_p vdd vdd sg13_hv_pmos w=10u",
                            "XMP_3 vout gate_p vdd vdd sg13_hv_pmos w=5u")
        self.fails(wider, "but XMP_1 joins")

    def test_garbled_or_missing_netlist_fails(self):
        cases = {
            "no folder": (self.root / "none", "cannot read"),
            "no include": (self.edited(PER_FINGER, "line_driver.spice", ".include output_pair.spice",
                                       ".include output_pairs.spice"), "output_pairs.spice"),
            "an include of two files": (self.edited(PER_FINGER, "line_driver.spice", ".include output_pair.spice",
                                                    ".include output_pair.spice bias.spice"), "names one file"),
            "an include twice": (self.edited(PER_FINGER, "line_driver.spice", ".include output_pair.spice",
                                             ".include output_pair.spice\n.include output_pair.spice"),
                                 "output_pair.spice is included twice"),
            "a continuation": (self.edited(PER_FINGER, "output_pair.spice", "w=10u l=0.4u ng=1\n.ends",
                                           "w=10u l=0.4u\n+ ng=1\n.ends"), "a continuation of a MOS line"),
            "a model out of place": (self.edited(PER_DEVICE, "output_pair.spice", "XMN vout gate_n vss vss sg13_hv_nmos",
                                                 "XMN vout gate_n vss sg13_hv_nmos"), "not NAME d g s b MODEL"),
            "no MOS": (self.edited(PER_DEVICE, "line_driver.spice",
                                   ".include error_amp_n.spice\n.include output_pair.spice\n", ""),
                       "holds no MOS instance"),
        }
        for case, (folder, says) in cases.items():
            with self.subTest(case=case):
                self.fails(folder, says)

    def test_comments_are_not_read(self):
        commented = self.edited(PER_FINGER, "output_pair.spice", ".ends output_pair",
                                "* XMN vout gate_n vss vss sg13_hv_nmos w=20u ng=2\n.ends output_pair")
        self.assertEqual(netlist_form(commented), "one instance per finger")


if __name__ == "__main__":
    unittest.main()
