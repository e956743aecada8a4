import contextlib
import io
import json
import tempfile
import unittest
from pathlib import Path

import mc_report
from test_mc_iq import PER_DEVICE, PER_FINGER

HEADER = "row,where,value,unit,netlist\n"
INDEPENDENT = ("iq_ma at tt, one instance per finger, over 30 seeds from 2001: mean 3.0259, sigma 0.6424, "
               "least 2.2503, greatest 4.4988")

# the hand case: the sample sigma of 2, 4, 4, 4, 5, 5, 7, 9 is sqrt(32/7) = 2.138
IQ = (2, 4, 4, 4, 5, 5, 7, 9)
THD = (-36, -34)
IQ_LINE = "   iq_mc        8    5.000    2.138    2.000    9.000   mA"
THD_LINE = "  thd_mc        2  -35.000    1.414  -36.000  -34.000   dB"


def lines(row, values, unit, corner="tt", netlist="schematic"):
    return "".join(f'{row},"{corner} cload=15p rload=50, sample {number}",{value},{unit},{netlist}\n'
                   for number, value in enumerate(values, 1))


# 0.05 mA per mV over 30 mV per finger at tt and 5.6 uA is 1.5 mA, 0.70 of the hand sigma of IQ,
# and over 40 mV per device at 9.4 uA 2 mA; the ff spread is wider and must be left out
SPREADS = [
    {"corner": "tt", "ibias_ua": 5.6, "sigma_offset_mv": 35.0, "sigma_offset_finger_mv": 30.0,
     "slope_ma_per_mv": 0.05},
    {"corner": "tt", "ibias_ua": 9.4, "sigma_offset_mv": 40.0, "sigma_offset_finger_mv": 20.0,
     "slope_ma_per_mv": 0.05},
    {"corner": "ff", "ibias_ua": 9.4, "sigma_offset_mv": 90.0, "sigma_offset_finger_mv": 90.0,
     "slope_ma_per_mv": 0.05},
]


def sizing_json(spreads=SPREADS):
    return json.dumps({"sizing": {"evaluation": {"spreads": spreads}}})


def values_csv(iq=IQ, thd=THD):
    return (HEADER + "iq,tt cload=15p rload=50,2.8883,mA,schematic\n"
            + lines("iq_mc", iq, "mA") + lines("thd_mc", thd, "dB"))


class Report(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.out = self.folder / "monte_carlo.rst"

    def report(self, text, *options, independent=INDEPENDENT, sizing=None, netlist=PER_FINGER):
        values = self.folder / "values.csv"
        values.write_text(text)
        spreads = self.folder / "sizing.json"
        spreads.write_text(sizing_json() if sizing is None else sizing)
        with contextlib.redirect_stdout(io.StringIO()):
            mc_report.main(["--values", str(values), "--independent", independent,
                            "--sizing", str(spreads), "--netlist-folder", str(netlist),
                            "--out", str(self.out), *options])
        return self.out.read_text().splitlines()

    def refused(self, text, says, *options, independent=INDEPENDENT, sizing=None, netlist=PER_FINGER):
        with self.assertRaises(SystemExit) as caught:
            self.report(text, *options, independent=independent, sizing=sizing, netlist=netlist)
        self.assertIsInstance(caught.exception.code, str)
        self.assertTrue(caught.exception.code.startswith("mc_report: "), caught.exception.code)
        self.assertIn(says, caught.exception.code)
        self.assertFalse(self.out.exists())

    def test_budget_beside_the_samples(self):
        line = ("Mismatch budget of argyle-sizer size with one instance per finger, as sampled: sigma "
                "of iq 1.500 mA at 5.6 uA, 0.70 of the sampled 2.138 mA, within 30 %. With one "
                "instance per device, the form that sets the current window, it is 2.000 mA at 9.4 uA.")
        self.assertIn(line, self.report(values_csv()))
        reversed_spreads = sizing_json(list(reversed(SPREADS)))
        self.assertIn(line, self.report(values_csv(), sizing=reversed_spreads))

    def test_budget_of_a_per_device_netlist(self):
        line = ("Mismatch budget of argyle-sizer size with one instance per device, as sampled: sigma "
                "of iq 2.000 mA at 9.4 uA, 0.94 of the sampled 2.138 mA, within 30 %.")
        independent = INDEPENDENT.replace("per finger", "per device")
        for spreads in (SPREADS, list(reversed(SPREADS))):
            with self.subTest(first=spreads[0]["ibias_ua"]):
                report = self.report(values_csv(), independent=independent, netlist=PER_DEVICE,
                                     sizing=sizing_json(spreads))
                self.assertIn(line, report)
                self.assertIn("Mismatch samples at tt on the schematic netlist, with one instance per "
                              "device:", report)

    def test_budget_just_inside_and_outside(self):
        # 2.138 mA sampled: 0.70 of it is 1.4967 mA and 1.30 is 2.7795 mA
        for sigma_mv, verdict in ((29.94, "within"), (29.92, "outside"), (55.58, "within"),
                                  (55.60, "outside")):
            spreads = [{"corner": "tt", "ibias_ua": 9.4, "sigma_offset_mv": 60.0,
                        "sigma_offset_finger_mv": sigma_mv, "slope_ma_per_mv": 0.05}]
            with self.subTest(sigma_mv=sigma_mv):
                found = [line for line in self.report(values_csv(), sizing=sizing_json(spreads))
                         if line.startswith("Mismatch budget")]
                self.assertEqual(len(found), 1)
                self.assertIn(f"{verdict} 30 %. With one instance per device", found[0])

    def test_netlist_form_of_the_samples(self):
        report = self.report(values_csv())
        self.assertIn("Mismatch samples at tt on the schematic netlist, with one instance per finger:", report)

    def test_independent_run_of_the_other_form(self):
        self.refused(values_csv(), "--independent ran with one instance per device, and "
                     f"{PER_FINGER} has one instance per finger",
                     independent=INDEPENDENT.replace("per finger", "per device"))
        self.refused(values_csv(), "--independent ran with one instance per finger, and "
                     f"{PER_DEVICE} has one instance per device", netlist=PER_DEVICE)

    def test_garbled_netlist_folder(self):
        self.refused(values_csv(), "mc_report: --netlist-folder: cannot read", netlist=self.folder / "none")

    def test_garbled_sizing(self):
        cases = {
            "not json": ("{", "holds no sizing"),
            "no spreads": (json.dumps({"sizing": {}}), "holds no sizing"),
            "no tt": (sizing_json(SPREADS[2:]), "no spread at tt"),
            "a nan": (sizing_json([dict(SPREADS[0], sigma_offset_mv="nan")]), "sigma of nan"),
            "a nan per finger": (sizing_json([dict(SPREADS[0], sigma_offset_finger_mv="nan")]),
                                 "sigma of nan with one instance per finger"),
            "a zero": (sizing_json([dict(SPREADS[0], slope_ma_per_mv=0)]), "sigma of 0"),
            "a zero per finger": (sizing_json([dict(SPREADS[0], sigma_offset_finger_mv=0)]),
                                  "sigma of 0.0 with one instance per finger"),
            "no figure per finger": (sizing_json([{key: value for key, value in SPREADS[0].items()
                                                   if key != "sigma_offset_finger_mv"}]),
                                     "lacks a figure: 'sigma_offset_finger_mv'"),
            "a missing figure": (sizing_json([{"corner": "tt", "ibias_ua": 9.4}]), "lacks a figure"),
        }
        for case, (text, says) in cases.items():
            with self.subTest(case=case):
                self.refused(values_csv(), says, sizing=text)

    def test_sigma_by_hand(self):
        report = self.report(values_csv())
        self.assertIn(IQ_LINE, report)
        self.assertIn(THD_LINE, report)
        self.assertIn(f"Independent run of studies/mc_iq.py: {INDEPENDENT}", report)

    def test_values_in_either_order(self):
        report = self.report(values_csv(iq=IQ[::-1], thd=THD[::-1]))
        self.assertIn(IQ_LINE, report)
        self.assertIn(THD_LINE, report)

    def test_two_values_are_enough(self):
        report = self.report(values_csv(iq=(2, 4)))
        self.assertIn("   iq_mc        2    3.000    1.414    2.000    4.000   mA", report)

    def test_other_corners_and_netlists_are_left_out(self):
        text = (values_csv() + lines("iq_mc", (0.5, 50), "mA", corner="ff")
                + lines("iq_mc", (0.5, 50), "mA", netlist="extracted")
                + lines("thd_mc", (-90, 0), "dB", corner="ss")
                + "iq_mc,tt,nan,mA,extracted\n")
        report = self.report(text)
        self.assertIn(IQ_LINE, report)
        self.assertIn(THD_LINE, report)

    def test_corner_and_netlist_arguments(self):
        text = (HEADER + lines("iq_mc", IQ, "mA", corner="ff", netlist="extracted")
                + lines("thd_mc", THD, "dB", corner="ff", netlist="extracted")
                + lines("iq_mc", (0.5, 50), "mA"))
        report = self.report(text, "--corner", "ff", "--netlist", "extracted",
                             independent=INDEPENDENT.replace("at tt", "at ff"))
        self.assertIn(IQ_LINE, report)
        self.assertIn("Mismatch samples at ff on the extracted netlist, with one instance per finger:", report)
        # the budget is made at tt, so the ff spread of the sizing is not set beside ff samples
        self.assertIn("The mismatch budget of argyle-sizer size is made at tt only, so none is "
                      "set beside these samples.", report)
        self.assertFalse(any(line.startswith("Mismatch budget") for line in report))
        self.out.unlink()
        self.refused(text, "needs two values of thd_mc at tt on the schematic netlist")

    def test_values_that_are_not_finite(self):
        for value in ("nan", "NaN", "inf", "-inf", "", "4.O", "4,5"):
            with self.subTest(value=value):
                text = values_csv().replace(",7,mA,", f",{value},mA,")
                if value == "4,5":
                    self.refused(text, "6 fields, the header has 5")
                else:
                    self.refused(text, f"iq_mc = '{value}' is not a finite number")

    def test_one_value(self):
        self.refused(values_csv(iq=(4,)), "needs two values of iq_mc at tt on the schematic netlist, "
                     f"and {self.folder / 'values.csv'} holds 1")
        self.refused(values_csv(thd=(-35,)), "needs two values of thd_mc")

    def test_garbled_csv(self):
        text = values_csv()
        cases = {
            "no header": (text.replace(HEADER, ""), "has no column row"),
            "no netlist column": (text.replace(",netlist\n", ",kind\n", 1), "has no column netlist"),
            "a short line": (text + "iq_mc,tt,4,mA\n", "4 fields, the header has 5"),
            "an open quote": (text + 'iq_mc,"tt cload=15p,4,mA,schematic\n', "is not a readable csv"),
            "no corner": (text + "iq_mc,,4,mA,schematic\n", "no corner in the where column"),
            "no netlist": (text + "iq_mc,tt,4,mA,\n", "the netlist column is empty"),
            "another unit": (text.replace(",7,mA,", ",7,uA,"), "iq_mc is in 'uA', not mA"),
            "empty": ("", "is empty"),
        }
        for case, (edited, says) in cases.items():
            with self.subTest(case=case):
                self.refused(edited, says)

    def test_missing_file(self):
        spreads = self.folder / "sizing.json"
        spreads.write_text(sizing_json())
        values = self.folder / "values.csv"
        values.write_text(values_csv())
        for csv_path, json_path in ((self.folder / "none.csv", spreads), (values, self.folder / "none.json")):
            with self.subTest(csv=csv_path.name, json=json_path.name):
                with self.assertRaises(SystemExit) as caught:
                    mc_report.main(["--values", str(csv_path), "--independent", INDEPENDENT,
                                    "--sizing", str(json_path), "--netlist-folder", str(PER_FINGER),
                                    "--out", str(self.out)])
                self.assertIn("cannot read", caught.exception.code)

    def test_garbled_independent_line(self):
        for line in ("", "iq_ma at tt over 30 seeds from 2001: mean 3.0259, sigma 0.6424",
                     INDEPENDENT.replace("at tt, ", ""),
                     INDEPENDENT.replace(", one instance per finger", ""),
                     INDEPENDENT.replace("0.6424", "nan"), "mc_iq: seed 2002: ngspice failed"):
            with self.subTest(line=line):
                self.refused(values_csv(), "--independent", independent=line)

    def test_independent_line_of_another_corner(self):
        self.refused(values_csv(), "--independent ran at ff, the report is at tt",
                     independent=INDEPENDENT.replace("at tt", "at ff"))


if __name__ == "__main__":
    unittest.main()
