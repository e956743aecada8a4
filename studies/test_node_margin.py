import contextlib
import io
import json
import math
import os
import stat
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import node_margin
from node_margin import judge, least_point
from p2_nodes import StudyError

# what ngspice-45 printed in signoff's run of loop_p cut to ff, 5.6 uA and the output point, on the
# bare netlist, trimmed
LOG = """
Circuit: * run at ff, 3.6 v, -40 c, res bcs, cap bcs

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 36
shift_out           =  5.348462e-01
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1001
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1001
ugf                 =  8.150833e+07
ugf_deg             =  -1.194107e+02
p2                  =  1.255995e+08
point: ibias 5.6 uA, vin at vmid + 0.534846 V (output)
pm_deg = 6.0589300000e+01
ugf_mhz = 8.1508330000e+01
p2_mhz = 1.2559950000e+02
Note: Simulation executed from .control section
"""

MET = """\
loop_p ff cload=15p rload=50: shift_out=0.53485, ugf=8.1508e+07, ugf_deg=-119.41, p2=1.256e+08, pm_deg=60.589, ugf_mhz=81.508, p2_mhz=125.6
row pm_loop_p, met on the schematic: 60.5893 deg (at least 60) at ff cload=15p rload=50
Not a sign-off. Schematic of line_driver; runs in run/spec
"""

# a stand-in for signoff sim: it copies the netlist and the printout of its run folder (bare or
# capacitor) where signoff leaves them, prints what it is given and exits with the given code
SIGNOFF = """#!/bin/sh
run=$(basename "$PWD")
echo "$@" > "$FAKE_PRINTOUTS/$run.args"
out=""
while [ $# -gt 0 ]; do
  if [ "$1" = "--out" ]; then out=$2; fi
  shift
done
folder="$out/spec/loop_p/ff_cload_15p_rload_50"
mkdir -p "$folder"
cat build/netlist/line_driver/*.spice > "$folder/cells.spice"
cp "$FAKE_PRINTOUTS/$run.log" "$folder/run.log" 2>/dev/null
cat "$FAKE_PRINTOUTS/$run.out" 2>/dev/null
exit "$(cat "$FAKE_PRINTOUTS/$run.code" 2>/dev/null || echo 0)"
"""

AMPLIFIER = """\
* error_amp_p: stand-in
.subckt error_amp_p vdd vss vin fb out ref vbias vout
XM9 n1 fb tail_b vss sg13_hv_nmos w=10u l=1u ng=1
XM10 n1 n1 vdd vdd sg13_hv_pmos w=10u l=1u ng=1
XM11 out n1 vdd vdd sg13_hv_pmos w=20u l=1u ng=2
XCC2 out vout cap_cmim w=10u l=10u
.ends error_amp_p
"""

DRIVER = """\
* line_driver: stand-in
.include error_amp_p.spice
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Xep vdd vss vin fb_p gate_p ref_p ibias vout error_amp_p
.ends line_driver
"""

LEAST = "ff 5.6 uA peak_p loop_p"


# the sizer's points at ff, where vmid is 1.8 V, with vout at the peak as it finds it
def evaluation(vin_v=2.332383, vout_v=2.30004):
    return {"points": [{"corner": "ff", "ibias_ua": 5.6, "point": "rest", "vin_v": 1.8, "vout_v": 1.80011},
                       {"corner": "ff", "ibias_ua": 5.6, "point": "peak_n", "vin_v": 1.2686, "vout_v": 1.29997},
                       {"corner": "ff", "ibias_ua": 5.6, "point": "peak_p", "vin_v": vin_v, "vout_v": vout_v},
                       {"corner": "ff", "ibias_ua": 7.5, "point": "peak_p", "vin_v": 2.3301, "vout_v": 2.29998}]}


def sizing(change=-0.1718, points=None, **peak):
    points = points or {LEAST: 62.84, "tt 7.5 uA peak_p loop_p": 70.0, "ss_bcs 5.6 uA peak_p loop_p": 61.0,
                        "ff 5.6 uA peak_n loop_n": 62.9}
    node = {"amplifier": "ep", "net": "n1", "change_deg_per_10ff": change,
            "point_changes_deg_per_10ff": {label: change for label in points}}
    other = dict(node, net="n2")
    return {"sizing": {"evaluation": evaluation(**peak)},
            "node_margins": {"point_pm_deg": points, "nodes": [other, node]}}


def printout(pm_deg, shift="0.534846"):
    return (LOG.replace("pm_deg = 6.0589300000e+01", f"pm_deg = {pm_deg:.10e}")
               .replace("vmid + 0.534846 V", f"vmid + {shift} V")
               .replace("5.348462e-01", f"{float(shift):e}"))


class Study(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        self.printouts = self.root / "printouts"
        self.printouts.mkdir()
        program = self.root / "bin/signoff"
        program.parent.mkdir()
        program.write_text(SIGNOFF)
        program.chmod(program.stat().st_mode | stat.S_IXUSR)
        path = f"{program.parent}{os.pathsep}{os.environ.get('PATH', '')}"
        patch = mock.patch.dict(os.environ, PATH=path, FAKE_PRINTOUTS=str(self.printouts))
        patch.start()
        self.addCleanup(patch.stop)

        self.netlist = self.root / "netlist"
        self.netlist.mkdir()
        (self.netlist / "error_amp_p.spice").write_text(AMPLIFIER)
        (self.netlist / "line_driver.spice").write_text(DRIVER)
        self.sizing = self.root / "sizing.json"
        self.sizing.write_text(json.dumps(sizing()))
        self.out = self.root / "out"
        self.case = self.out / "ep_n1_ff_5.6ua_peak_p"

    def runs(self, bare=60.6186, capacitor=59.7596, code=0, text=None):
        for run, pm in (("bare", bare), ("capacitor", capacitor)):
            (self.printouts / f"{run}.log").write_text(printout(pm))
            (self.printouts / f"{run}.out").write_text(MET if text is None else text)
            (self.printouts / f"{run}.code").write_text(str(code))

    def study(self, *options):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            node_margin.main(["--netlist", str(self.netlist), "--sizing", str(self.sizing),
                              "--out", str(self.out), *options])
        return printed.getvalue()

    def fails(self, said, *options):
        with self.assertRaises(SystemExit) as caught:
            self.study(*options)
        self.assertRegex(str(caught.exception.code), said)
        self.assertFalse((self.case / "summary.txt").exists())

    def row(self, printed):
        return next(line for line in printed.splitlines() if line.startswith("n1 "))

    # (59.7596 - 60.6186) * 10 / 50 = -0.1718 deg per 10 fF against the model's -0.1718
    def test_whole_run(self):
        self.runs()
        printed = self.study()
        self.assertEqual(self.row(printed).split(),
                         ["n1", "60.6186", "59.7596", "-0.1718", "-0.1718", "1.000", "agrees"])
        self.assertIn(f"model {self.sizing} at {LEAST}", printed)
        self.assertEqual(printed.splitlines()[0],
                         "loop_p at ff, ibias 5.6 uA, vout at vmid + 0.5 V (vin at vmid + 0.534846 V in the "
                         "bench, vmid + 0.532383 V in the model), 50 fF from n1 of error_amp_p to ground")
        self.assertEqual((self.case / "summary.txt").read_text().strip(), printed.strip())

        # each run in a root of its own with the bench cut to the point
        for run in ("bare", "capacitor"):
            bench = (self.case / run / "benches/loop_p.sp").read_text()
            self.assertIn("foreach point output\n", bench)
            self.assertIn("foreach ib 5.6\n", bench)
            args = (self.printouts / f"{run}.args").read_text().split()
            self.assertEqual(args[:6], ["sim", "signoff/line_driver.toml", "loop_p", "--schematic",
                                        "--corner", "ff"])
            self.assertTrue((self.case / run / "signoff/line_driver.limits.toml").is_file())
        copy = (self.case / "capacitor/build/netlist/line_driver/error_amp_p.spice").read_text()
        self.assertIn("cdelta n1 0 50f\n.ends error_amp_p", copy)
        self.assertNotIn("cdelta", (self.case / "bare/build/netlist/line_driver/error_amp_p.spice").read_text())

    def test_delta_corner_and_ibias_given(self):
        self.sizing.write_text(json.dumps(sizing(change=-0.2)))
        self.runs(capacitor=60.5186)
        printed = self.study("--delta-ff", "5", "--corner", "ff", "--ibias", "5.6")
        self.assertEqual(self.row(printed).split()[3:], ["-0.2000", "-0.2000", "1.000", "agrees"])
        self.assertIn("cdelta n1 0 5f\n", (self.case / "capacitor/build/netlist/line_driver/error_amp_p.spice").read_text())

    def test_misses_exit_normally(self):
        cases = {0.1718: "miss: wrong sign", -0.5: "miss: ratio outside 0.5 to 2",
                 -0.08: "miss: ratio outside 0.5 to 2", 0.0: "miss: the model does not move"}
        for model, verdict in cases.items():
            with self.subTest(model=model):
                self.sizing.write_text(json.dumps(sizing(change=model)))
                self.runs()
                self.assertTrue(self.row(self.study()).endswith(verdict))

    def test_missed_row_is_a_measurement(self):
        self.runs(code=1, text=MET.replace("met on the schematic: 60.5893", "missed on the schematic: 59.7"))
        self.assertTrue(self.row(self.study()).endswith("agrees"))

    def test_failed_runs(self):
        cases = {
            "exit 1 without a missed row": (1, MET, "signoff exited with 1, measuring no pm_loop_p"),
            "exit 2": (2, MET, "signoff exited with 2"),
            "no row": (0, "Not a sign-off.\n", "signoff exited with 0, measuring no pm_loop_p"),
            "not measured": (1, "row pm_loop_p, not measured: 1 of 1 runs gave no value\n",
                             "measuring no pm_loop_p"),
        }
        for name, (code, text, said) in cases.items():
            with self.subTest(name):
                self.runs(code=code, text=text)
                self.fails(said)

    def test_garbled_or_missing_values(self):
        cases = {
            "garbled": (LOG.replace("6.0589300000e+01", "6.06l86e+01"), "not a finite number"),
            "nan": (LOG.replace("6.0589300000e+01", "nan"), "not a finite number"),
            "missing": (LOG.replace("pm_deg = 6.0589300000e+01\n", ""), "0 values of pm_deg, not 1"),
            "twice": (LOG + "pm_deg = 6.0e+01\n", "2 values of pm_deg, not 1"),
            "error": (LOG.replace("point:", "Error: measure ugf out of interval\npoint:"), "Error: measure"),
            "other point": (LOG.replace("shift_out           =  5.348462e-01\n", "")
                                .replace("0.534846 V (output)", "0.5 V (input)"),
                            "ran ibias 5.6 uA at the input point, not ibias 5.6 uA at the output point"),
            "garbled point": (LOG.replace("0.534846 V", "0.53484G V"), "not a point of loop_p"),
            "point before": (LOG.replace(" (output)", ""), "not a point of loop_p"),
            "no point": (LOG.replace("point:", "pointed:"), "ran output points at vin = vmid \\+ none V"),
        }
        for name, (log, said) in cases.items():
            with self.subTest(name):
                self.runs()
                (self.printouts / "capacitor.log").write_text(log)
                self.fails(said)

    # a capacitor leaves the dc point alone, so a run at another vin is no comparison
    def test_runs_at_another_vin(self):
        self.runs()
        (self.printouts / "capacitor.log").write_text(printout(59.7596, shift="0.534946"))
        self.fails("the run with 50 fF found vin at vmid \\+ 0.534946 V, the bare run at vmid \\+ 0.534846 V")

    # the sizer must hold vout where the bench's output point does, to 1 mV
    def test_peak_of_the_sizer(self):
        for vout, said in ((2.3009, None), (2.2991, None), (2.3011, "puts vout at vmid \\+ 0.5011 V"),
                           (2.2989, "puts vout at vmid \\+ 0.4989 V"), (2.2694, "puts vout at vmid \\+ 0.4694 V")):
            with self.subTest(vout=vout):
                self.sizing.write_text(json.dumps(sizing(vout_v=vout)))
                self.runs()
                if said is None:
                    self.assertIn("agrees", self.row(self.study()))
                else:
                    self.fails(said + ", not at vmid \\+ 0.5 V where loop_p reads its output point")

    def test_sizer_point_missing_or_garbled(self):
        self.runs()
        cases = {
            "no evaluation": ({"node_margins": sizing()["node_margins"]},
                              "has no points of the sizer's evaluation"),
            "no vin": (sizing(vin_v=None), "gives peak_p at ff and 5.6 uA vin_v None and vout_v 2.30004"),
            "a text": (sizing(vout_v="2.3"), "vout_v 2.3$"),
        }
        twice = sizing()
        twice["sizing"]["evaluation"]["points"].append(dict(twice["sizing"]["evaluation"]["points"][2]))
        cases["twice"] = (twice, "holds 2 points peak_p at ff and 5.6 uA, not 1")
        gone = sizing()
        del gone["sizing"]["evaluation"]["points"][2]
        cases["gone"] = (gone, "holds 0 points peak_p at ff and 5.6 uA, not 1")
        for case, (data, said) in cases.items():
            with self.subTest(case):
                self.sizing.write_text(json.dumps(data))
                self.fails(said)

    def test_corner_without_vdd(self):
        self.runs()
        files, corners = node_margin.configuration()
        for vdd in (None, 0, "3.6"):
            with self.subTest(vdd=vdd):
                with mock.patch.object(node_margin, "configuration", return_value=(files, corners | {"ff": vdd})):
                    self.fails(f"the sign-off configuration gives ff a vdd of {vdd}")

    def test_no_run_log(self):
        self.runs()
        (self.printouts / "bare.log").unlink()
        self.fails("bare: signoff left 0 run logs of loop_p")

    def test_missing_node(self):
        self.runs()
        self.fails("error_amp_p in .* has no node n7", "--node", "n7")
        self.fails("holds 0 rows for vout of ep, not 1", "--node", "vout")

    def test_garbled_sizing(self):
        self.runs()
        for text, said in (("{", "cannot read"), ("{}", "has no node_margins"), ("[]", "has no node_margins")):
            with self.subTest(text):
                self.sizing.write_text(text)
                self.fails(said)
        broken = sizing()
        broken["node_margins"]["nodes"][1]["point_changes_deg_per_10ff"][LEAST] = "nan"
        self.sizing.write_text(json.dumps(broken))
        self.fails(f"the model's change at {LEAST} is nan, not a number")

    def test_no_matching_point(self):
        self.runs()
        self.fails("judges loop_p at no point", "--ibias", "9.4")


class Verdict(unittest.TestCase):
    def test_ratio_just_inside_and_outside_each_edge(self):
        self.assertEqual(judge(-0.51, -1.0)[1], "agrees")
        self.assertEqual(judge(-0.49, -1.0)[1], "miss: ratio outside 0.5 to 2")
        self.assertEqual(judge(-1.99, -1.0)[1], "agrees")
        self.assertEqual(judge(-2.01, -1.0)[1], "miss: ratio outside 0.5 to 2")

    def test_wrong_sign_in_both_orders(self):
        self.assertEqual(judge(0.1, -0.1)[1], "miss: wrong sign")
        self.assertEqual(judge(-0.1, 0.1)[1], "miss: wrong sign")
        self.assertEqual(judge(0.1, 0.1)[1], "agrees")

    def test_no_change(self):
        self.assertEqual(judge(0.0, 0.0), (None, "agrees, neither moves"))
        self.assertEqual(judge(0.01, 0.0), (None, "miss: the model does not move"))
        self.assertEqual(judge(0.0, -0.1)[1], "miss: ratio outside 0.5 to 2")
        with self.assertRaises(StudyError):
            judge(math.nan, -0.1)


class LeastPoint(unittest.TestCase):
    def test_least_at_the_corners_signoff_runs(self):
        points = {"ff 5.6 uA peak_p loop_p": 62.8, "ss_bcs 5.6 uA peak_p loop_p": 61.0,
                  "tt 7.5 uA peak_p loop_p": 62.9, "ff 5.6 uA peak_n loop_n": 50.0}
        self.assertEqual(least_point(points, "p", ["tt", "ss", "ff"]), ("ff", 5.6))
        self.assertEqual(least_point(points, "n", ["tt", "ss", "ff"]), ("ff", 5.6))

    # the benches read loop_n and loop_p at rest no more, so a sizer's rest label is passed over
    def test_rest_is_not_a_point(self):
        points = {"ff 5.6 uA rest loop_p": 50.0, "ff 9.4 uA peak_p loop_p": 62.8, "tt 5.6 uA peak_n loop_p": 40.0}
        self.assertEqual(least_point(points, "p", ["tt", "ff"]), ("ff", 9.4))

    def test_unequal_points_in_both_orders(self):
        for low, high in (("tt 7.5 uA peak_p loop_p", "ff 5.6 uA peak_p loop_p"),
                          ("ff 5.6 uA peak_p loop_p", "tt 7.5 uA peak_p loop_p")):
            with self.subTest(least=low):
                found = least_point({low: 61.0, high: 62.0}, "p", ["tt", "ff"])
                self.assertEqual(found[0], low.split()[0])
                found = least_point({high: 62.0, low: 61.0}, "p", ["tt", "ff"])
                self.assertEqual(found[0], low.split()[0])

    def test_options_narrow_the_choice(self):
        points = {"ff 5.6 uA peak_p loop_p": 62.8, "ff 7.5 uA peak_p loop_p": 66.0, "ss 9.4 uA peak_p loop_p": 64.0}
        self.assertEqual(least_point(points, "p", ["ss", "ff"], ibias=7.5), ("ff", 7.5))
        self.assertEqual(least_point(points, "p", ["ss", "ff"], corner="ss"), ("ss", 9.4))
        with self.assertRaises(StudyError):
            least_point({"ff 5.6 uA peak_p loop_p": math.nan}, "p", ["ff"])


if __name__ == "__main__":
    unittest.main()
