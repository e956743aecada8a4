import contextlib
import io
import math
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import p2_nodes
from p2_nodes import StudyError, node_figures, op_capacitance, ranking
from test_tt_iq import FakeNgspice
from tt_iq import ROOT

# what ngspice-45 printed for the single-point loop_n deck at ff, 5.6 uA and the output point, on
# the committed netlist of a12344b, trimmed
LOOP = """
Circuit: * loop_n unperturbed at ff, 5.6 ua, output

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 36
shift_out           =  -5.287077e-01
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1001
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 1001
ugf                 =  7.309482e+07
ugf_deg             =  -1.210926e+02
p2                  =  1.028373e+08
point: ibias 5.6 uA, vin at vmid + -0.528708 V (output)
pm_deg = 5.890740e+01
ugf_mhz = 7.309482e+01
p2_mhz = 1.028373e+02
Note: Simulation executed from .control section
"""

# the same deck cut to the input point, where no dc search runs
INPUT_LINE = "point: ibias 5.6 uA, vin at vmid + -0.5 V (input)"

# a small amplifier in place of error_amp_n: n1 carries three devices, tail a MOS source and a
# resistor end, ref and vbias nothing at all
AMPLIFIER = """\
* error_amp_n: stand-in
.subckt error_amp_n vdd vss vin fb out ref vbias vout
XM1 n1 fb tail tail sg13_hv_pmos w=10u l=1u ng=1
XM2 n1 n1 vss vss sg13_hv_nmos w=10u l=1u ng=1
XM3 out n1 vss vss sg13_hv_nmos w=20u l=1u ng=2
XRD1 tail vin vss rppd w=1u l=2u
XCC1 out vout cap_cmim w=10u l=10u
.ends error_amp_n
"""

DRIVER = """\
* line_driver: stand-in
.include error_amp_n.spice
.subckt line_driver vdd vss vin vout fb_n fb_p vmid ibias
Xen vdd vss vin fb_n gate_n ref_n vbias1 vout error_amp_n
.ends line_driver
"""

NODES = ("out", "ref", "vbias", "vout", "n1", "tail")
PROBED = ("out", "vout", "n1", "tail")
BASE_MHZ = 160.0


def loop_printout(p2_mhz, point="output"):
    text = LOOP.replace("p2_mhz = 1.028373e+02", f"p2_mhz = {p2_mhz:e}")
    if point == "input":
        text = (text.replace("shift_out           =  -5.287077e-01\n", "")
                    .replace("point: ibias 5.6 uA, vin at vmid + -0.528708 V (output)", INPUT_LINE))
    return text


def op_printout():
    return "No. of Data Rows : 1\n" + "".join(f"v_{index} = {1 + index / 10:e}\n" for index in range(20))


def probe_printout(farads):
    lines = [f"c_ac = {farads:e}"]
    for index in range(1, 5):
        lines += [f"op_{index}_{param} = 1.000000e-14"
                  for param in p2_nodes.INTRINSIC + tuple(p2_nodes.EXTRINSIC) + ("c",)]
    return "\n".join(lines) + "\n"


class Study(unittest.TestCase):
    def setUp(self):
        self.fake = FakeNgspice(self)
        self.netlist = self.fake.root / "netlist"
        self.netlist.mkdir()
        (self.netlist / "error_amp_n.spice").write_text(AMPLIFIER)
        (self.netlist / "line_driver.spice").write_text(DRIVER)
        self.out = self.fake.root / "out"

    def prints(self, p2=None, farads=None, point="output"):
        p2 = {node: BASE_MHZ for node in NODES} | (p2 or {})
        farads = {"out": 400e-15, "vout": 17e-12, "n1": 500e-15, "tail": 1e-12} | (farads or {})
        self.fake.prints("loop_none", loop_printout(BASE_MHZ, point))
        for node in NODES:
            self.fake.prints(f"loop_{node}", loop_printout(p2[node], point))
        self.fake.prints("op", op_printout())
        for node in PROBED:
            self.fake.prints(f"cap_{node}", probe_printout(farads[node]))

    def study(self, *options):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            p2_nodes.main(["--loop", "n", "--corner", "ff", "--ibias", "5.6", "--netlist", str(self.netlist),
                           "--out", str(self.out), *options])
        return printed.getvalue()

    def fails(self, said):
        with self.assertRaises(SystemExit) as caught:
            self.study()
        self.assertRegex(str(caught.exception.code), said)
        self.assertFalse((self.out / "n_ff_5.6ua_output/summary.txt").exists())
        self.assertFalse((self.out / "summary.txt").exists())

    def ranked(self, printed):
        return [line.split()[1] for line in printed.splitlines() if re.match(r"^ +\d+  ", line)]

    def test_whole_run(self):
        self.prints(p2={"n1": 158.0, "tail": 162.0, "out": 159.5, "vout": 159.96})
        printed = self.study()
        self.assertEqual(self.ranked(printed), ["n1", "vout", "out", "tail"])
        rows = {line.split()[1]: line for line in printed.splitlines() if line.startswith(" ")}

        # n1: (160 / 158 - 1) / 20 fF of 1/p2 per fF, times 500 fF
        fields = rows["n1"].split()
        self.assertEqual(fields[3:6], ["158.000", "-1.000", "0.6329"])
        self.assertEqual(fields[-1], "31.6")
        self.assertRegex(rows["tail"], r"-61\.7  raises p2$")
        for node in ("ref", "vbias"):
            self.assertRegex(rows[node], r"not ranked: no device with capacitance on it$")
        self.assertTrue(printed.startswith(
            "loop_n, ff (mos_ff, res_bcs, cap_bcs, -40 C, 3.6 V), ibias 5.6 uA, vout = vmid - 0.5 V "
            "(output point, vin = vmid - 0.528708 V), 20 fF a node\n"))
        self.assertIn("not perturbed: vdd (vdd, held by source vdd), vss (0, ground), "
                      "vin (vin, held by source vin), fb (fb_n, the node where vprobe injects",
                      printed)
        self.assertIn("C op leaves out the rppd resistors, which print no capacitance at their "
                      "operating point: xdut.xen.xrd1 (tail)", printed)
        summary = (self.out / "summary.txt").read_text()
        self.assertEqual(summary, (self.out / "n_ff_5.6ua_output/summary.txt").read_text())

        # the operating point at the vin that the unperturbed run found
        deck = (self.out / "n_ff_5.6ua_output/op/bench.sp").read_text()
        self.assertIn(".control\nalterparam shift = -0.528708\nalterparam ibias_ua = 5.6\nreset\nop\n", deck)
        self.assertIn("foreach point output\n", (self.out / "n_ff_5.6ua_output/loop_n1/bench.sp").read_text())
        self.assertEqual(summary.strip(), printed.strip())

    def test_capacitor_in_each_run(self):
        self.prints()
        self.study("--delta-ff", "35")
        for node in NODES:
            text = (self.out / f"n_ff_5.6ua_output/loop_{node}/netlist/error_amp_n.spice").read_text()
            self.assertIn(f"cdelta {node} 0 35f\n.ends error_amp_n", text)
        self.assertNotIn("cdelta", (self.out / "n_ff_5.6ua_output/op/run.sp").read_text())

    def test_ranking_in_both_orders(self):
        for low, high in (("n1", "out"), ("out", "n1")):
            with self.subTest(larger=low):
                self.prints(p2={low: 158.0, high: 159.0}, farads={"out": 500e-15, "n1": 500e-15})
                self.assertEqual(self.ranked(self.study())[:2], [low, high])

    def test_perturbation_that_raises_p2(self):
        self.prints(p2={"n1": 158.0, "out": 161.0, "vout": 161.0, "tail": 161.0})
        rows = [line for line in self.study().splitlines() if line.startswith(" ")]
        self.assertEqual([row.split()[1] for row in rows[:4]], ["n1", "out", "tail", "vout"])
        for row in rows[1:4]:
            self.assertRegex(row, r"-\d+\.\d  raises p2$")

    def test_garbled_values(self):
        for value in ("1.58O0e+02", "nan", "inf", ""):
            with self.subTest(value=value):
                self.prints()
                self.fake.prints("loop_n1", LOOP.replace("p2_mhz = 1.028373e+02", f"p2_mhz = {value}"))
                self.fails(re.escape(f"p2_mhz = {value}, not a finite number"))

    def test_missing_values(self):
        cases = {
            "loop_tail": (LOOP.replace("p2_mhz = 1.028373e+02\n", ""), "0 values of p2_mhz, not 1"),
            "op": ("v_0 = 1.0\n", "0 values of v_1, not 1"),
            "cap_n1": (probe_printout(5e-13).replace("c_ac", "c_dc"), "0 values of c_ac, not 1"),
            "cap_vout": (probe_printout(1e-12).replace("op_2_c =", "op_2_x ="), "0 values of op_2_c"),
        }
        for run, (text, said) in cases.items():
            with self.subTest(run=run):
                self.prints()
                self.fake.prints(run, text)
                self.fails(said)

    def test_failed_runs(self):
        self.prints()
        (self.fake.printouts / "loop_vout").unlink()
        self.fails(r"vout: ngspice in .*loop_vout exited with 1")

        self.prints()
        failed = "Error: measure  p2  when(WHEN) : out of interval\npoint:"
        self.fake.prints("loop_n1", LOOP.replace("point:", failed))
        self.fails(r"n1: ngspice in .*loop_n1: Error: measure  p2")

    def test_point_other_than_asked(self):
        self.prints()
        self.fake.prints("loop_none", loop_printout(BASE_MHZ, "input"))
        self.fails(r"unperturbed: ngspice in .*loop_none ran ibias 5.6 uA at the input point, "
                   r"not ibias 5.6 uA at the output point")

        self.prints()
        self.fake.prints("loop_out", LOOP.replace("ibias 5.6 uA", "ibias 7.5 uA"))
        self.fails(r"out: ngspice in .*loop_out ran ibias 7.5 uA at the output point, "
                   r"not ibias 5.6 uA at the output point")

    def test_point_missing_or_garbled(self):
        line = "point: ibias 5.6 uA, vin at vmid + -0.528708 V (output)\n"
        cases = {
            "missing": ("", "ran output points at vin = vmid \\+ none V, where its dc search found -0.528708"),
            "the form before": ("point: ibias 5.6 uA, vin at vmid + -0.528708 V\n", "not a point of loop_n"),
            "garbled": (line.replace("-0.528708", "-0.52B708"), "not a point of loop_n"),
            "twice": (line + line.replace("-0.528708", "-0.5"), "ran output points at vin"),
        }
        for case, (text, said) in cases.items():
            with self.subTest(case=case):
                self.prints()
                self.fake.prints("loop_n1", LOOP.replace(line, text))
                self.fails(said)

    def test_input_point(self):
        self.prints(point="input")
        printed = self.study("--point", "input")
        self.assertIn("ibias 5.6 uA, vin = vmid - 0.5 V (input point), 20 fF a node", printed)
        self.assertIn("alterparam shift = -0.5\n", (self.out / "n_ff_5.6ua_input/op/bench.sp").read_text())

    # a capacitor cannot move the dc point, so a run that found another vin is not compared
    def test_perturbed_run_at_another_vin(self):
        self.prints()
        self.fake.prints("loop_tail", LOOP.replace("-0.528708 V", "-0.528808 V")
                                          .replace("-5.287077e-01", "-5.288077e-01"))
        self.fails("tail: vin at vmid - 0.528808 V, where the unperturbed run had vmid - 0.528708 V")

    def test_capacitance_that_is_not_one(self):
        self.prints(farads={"n1": -1e-15})
        self.fails("n1 probes at -1e-15 F, not a capacitance")

    def test_earlier_case_stays_in_summary(self):
        self.prints()
        self.study()
        self.prints(point="input")
        self.study("--point", "input")
        summary = (self.out / "summary.txt").read_text()
        self.assertEqual(summary.count("unperturbed: p2"), 2)
        self.assertLess(summary.index("vin = vmid - 0.5 V (input point)"), summary.index("(output point"))


class Decks(unittest.TestCase):
    def test_point_deck_keeps_the_measurement(self):
        for loop in ("n", "p"):
            for point in ("input", "output"):
                with self.subTest(loop=loop, point=point):
                    bench = (ROOT / "benches" / f"loop_{loop}.sp").read_text().splitlines()
                    deck = p2_nodes.point_deck(loop, 9.4, point).splitlines()
                    changed = [(old.strip(), new.strip()) for old, new in zip(bench, deck) if old != new]
                    self.assertEqual(len(bench), len(deck))
                    self.assertEqual(changed, [("foreach point input output", f"foreach point {point}"),
                                               ("foreach ib 5.6 7.5 9.4", "foreach ib 9.4")])

    def test_bench_with_two_sweeps_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "benches").mkdir()
            text = (ROOT / "benches/loop_n.sp").read_text()
            (root / "benches/loop_n.sp").write_text(text.replace("foreach ib", "foreach ib 1\nforeach ib", 1))
            with mock.patch.object(p2_nodes, "ROOT", root):
                with self.assertRaisesRegex(StudyError, "loop_n.sp has no single foreach over ib"):
                    p2_nodes.point_deck("n", 5.6, "output")

            # the decks before the output point stepped vin itself
            (root / "benches/loop_n.sp").write_text(text.replace("foreach point input output",
                                                                 "foreach shift 0 -0.5"))
            with mock.patch.object(p2_nodes, "ROOT", root):
                with self.assertRaisesRegex(StudyError, "loop_n.sp has no single foreach over point"):
                    p2_nodes.point_deck("n", 5.6, "output")

    def test_nodes_of_the_committed_netlist(self):
        netlist = ROOT / "netlist/line_driver"
        subckts = p2_nodes.subcircuits(netlist)
        cases = {
            "n": ("error_amp_n", "xen", "xdut.vbias1", "fb_n"),
            "p": ("error_amp_p", "xep", "ibias", "fb_p"),
        }
        for loop, (amplifier, block, vbias, fb) in cases.items():
            with self.subTest(loop=loop):
                bench = p2_nodes.point_deck(loop, 5.6, "input")
                devices, blocks = p2_nodes.expand(p2_nodes.deck_elements(bench), subckts)
                perturbed, skipped = p2_nodes.amplifier_nodes(amplifier, subckts, devices, blocks)
                gate = "gate_" + loop
                self.assertEqual(perturbed, [
                    ("out", f"xdut.{gate}"), ("ref", f"xdut.ref_{loop}"), ("vbias", vbias),
                    ("vout", "vout"), ("n2", f"xdut.{block}.n2"), ("tail_a", f"xdut.{block}.tail_a"),
                    ("n1", f"xdut.{block}.n1"), ("tail_b", f"xdut.{block}.tail_b"),
                    ("cascode", f"xdut.{block}.cascode"), ("lead", f"xdut.{block}.lead")])
                self.assertEqual([(node, net) for node, net, _ in skipped],
                                 [("vdd", "vdd"), ("vss", "0"), ("vin", "vin"), ("fb", fb)])

    def test_capacitor_goes_into_the_amplifier_only(self):
        with tempfile.TemporaryDirectory() as folder:
            copy = p2_nodes.perturbed_netlist(ROOT / "netlist/line_driver", Path(folder) / "copy",
                                              "error_amp_p", "tail_b", 20)
            for path in (ROOT / "netlist/line_driver").glob("*.spice"):
                old = path.read_text().splitlines()
                new = (copy / path.name).read_text().splitlines()
                if path.name == "error_amp_p.spice":
                    self.assertEqual(new[-2:], ["cdelta tail_b 0 20f", ".ends error_amp_p"])
                    new.pop(-2)
                self.assertEqual(old, new)
            with self.assertRaisesRegex(StudyError, "closes error_amp_x 0 times, not once"):
                p2_nodes.perturbed_netlist(ROOT / "netlist/line_driver", Path(folder) / "other",
                                           "error_amp_x", "tail_b", 20)

    def test_probe_deck(self):
        devices = [("xdut.xen.xm3", "sg13_hv_nmos", {"d": "n1", "g": "n1", "s": "0", "b": "0"},
                    ["w=32u", "l=1u", "ng=16"]),
                   ("cload", "c", {"plus": "vout", "minus": "vmid"}, ["{cload}"])]
        deck = p2_nodes.probe_deck("n1", devices, {"n1": 0.75, "vmid": 1.8, "vout": 1.3})
        self.assertIn("Vnode node 0 dc 0.75 ac 1\n", deck)
        self.assertIn("X1 node node 0 0 sg13_hv_nmos w=32u l=1u ng=16\n", deck)
        self.assertIn("Vh1 h1 0 dc 1.3\nVh2 h2 0 dc 1.8\nC2 h1 h2 {cload}\n", deck)
        self.assertIn("let op_1_cgdol = @n.x1.nsg13_hv_nmos[cgdol]\n", deck)
        self.assertIn("let op_2_c = @c2[capacitance]\n", deck)

    # every finger is an instance of its own, so each is copied as a device
    def test_fingers_copied_one_by_one(self):
        amplifier = AMPLIFIER.replace(
            "XM3 out n1 vss vss sg13_hv_nmos w=20u l=1u ng=2\n",
            "XM3_1 out n1 vss vss sg13_hv_nmos w=10u l=1u ng=1\n"
            "XM3_2 out n1 vss vss sg13_hv_nmos w=10u l=1u ng=1\n"
            "XM3_3 out n1 vss vss sg13_hv_nmos w=10u l=1u ng=1\n")
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder)
            (netlist / "error_amp_n.spice").write_text(amplifier)
            (netlist / "line_driver.spice").write_text(DRIVER)
            subckts = p2_nodes.subcircuits(netlist)
        devices, _ = p2_nodes.expand(p2_nodes.deck_elements(p2_nodes.point_deck("n", 5.6, "output")), subckts)
        on_n1 = p2_nodes.touching("xdut.xen.n1", devices)
        self.assertEqual([name for name, *_ in on_n1],
                         ["xdut.xen.xm1", "xdut.xen.xm2", "xdut.xen.xm3_1", "xdut.xen.xm3_2",
                          "xdut.xen.xm3_3"])
        voltages = {"xdut.xen.n1": 0.8, "xdut.xen.tail": 2.1, "fb_n": 1.3, "xdut.gate_n": 1.0}
        deck = p2_nodes.probe_deck("xdut.xen.n1", on_n1, voltages)
        for index in (3, 4, 5):
            self.assertIn(f"X{index} h{index + 1} node 0 0 sg13_hv_nmos w=10u l=1u ng=1\n", deck)
            self.assertIn(f"let op_{index}_cgd = @n.x{index}.nsg13_hv_nmos[cgd]\n", deck)

        # each finger adds its gate to the node
        values = {f"op_{index}_{param}": [0.0] for index in range(1, 6)
                  for param in p2_nodes.INTRINSIC + tuple(p2_nodes.EXTRINSIC)}
        for index in (3, 4, 5):
            values[f"op_{index}_cgd"] = [index * 1e-15]
        total, unread = op_capacitance("xdut.xen.n1", on_n1, values)
        self.assertAlmostEqual(total * 1e15, 3 + 4 + 5, places=9)
        self.assertEqual(unread, [])


class Shares(unittest.TestCase):
    def test_op_capacitance(self):
        # a diode on the net (d and g), a MOS with its source on it, a capacitor with both ends
        # on it and one with one end, and a resistor
        values = {}
        for index in (1, 2):
            for param in p2_nodes.INTRINSIC:
                values[f"op_{index}_{param}"] = [0.0]
            for param, value in zip(("cgsol", "cgdol", "cjs", "cjd"), (1.0, 2.0, 4.0, 8.0)):
                values[f"op_{index}_{param}"] = [value * 1e-15]
        values.update({"op_1_cds": [10e-15], "op_1_cdb": [20e-15], "op_1_cgs": [30e-15],
                       "op_1_cgb": [40e-15], "op_1_cdg": [1000e-15], "op_1_cgd": [1000e-15],
                       "op_2_csd": [100e-15], "op_2_csg": [200e-15], "op_2_csb": [300e-15],
                       "op_3_c": [5000e-15], "op_4_c": [700e-15]})
        touching = [("m1", "sg13_hv_nmos", {"d": "x", "g": "x", "s": "0", "b": "0"}, []),
                    ("m2", "sg13_hv_pmos", {"d": "a", "g": "b", "s": "x", "b": "c"}, []),
                    ("c3", "c", {"plus": "x", "minus": "x"}, []),
                    ("x4", "cap_cmim", {"plus": "x", "minus": "y"}, []),
                    ("r5", "rppd", {"a": "x", "b": "y", "bulk": "0"}, [])]
        total, unread = op_capacitance("x", touching, values)
        diode = 10 + 20 + 30 + 40 + 1 + 8
        source = 100 + 200 + 300 + 1 + 4
        self.assertAlmostEqual(total * 1e15, diode + source + 700, places=9)
        self.assertEqual(unread, ["r5"])

    def test_node_figures(self):
        shift, per_10ff, share = node_figures(100.0, 98.0, 20.0, 500.0)
        self.assertAlmostEqual(shift, -1.0)
        self.assertAlmostEqual(per_10ff, (100 / 98 - 1) / 2)
        self.assertAlmostEqual(share, (100 / 98 - 1) * 25)
        shift, per_10ff, share = node_figures(100.0, 101.0, 10.0, 100.0)
        self.assertAlmostEqual(shift, 1.0)
        self.assertLess(share, 0)
        self.assertIsNone(node_figures(100.0, 99.0, 10.0)[2])

    def test_figures_that_cannot_be_compared(self):
        for case in ((100.0, 0.0, 20.0, 1.0), (100.0, math.nan, 20.0, 1.0), (100.0, 99.0, 0.0, 1.0),
                     (100.0, 99.0, 20.0, 0.0), (100.0, 99.0, 20.0, math.inf)):
            with self.subTest(case=case):
                with self.assertRaises(StudyError):
                    node_figures(*case)

    def test_ranking_keeps_every_row(self):
        rows = [dict(node="a", share=-0.2), dict(node="b", share=None), dict(node="c", share=0.5),
                dict(node="d", share=0.1)]
        for order in (rows, rows[::-1]):
            with self.subTest(first=order[0]["node"]):
                ranked = ranking([dict(row) for row in order])
                self.assertEqual([row["node"] for row in ranked], ["c", "d", "a", "b"])
                self.assertEqual([row.get("rank") for row in ranked], [1, 2, 3, None])


if __name__ == "__main__":
    unittest.main()
