#!/usr/bin/env python3

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from p2_nodes import StudyError, offset, perturbed_netlist, point_deck, read_point, subcircuits
from tt_iq import LOOP_PEAK_V, ROOT, SHIFT_TOLERANCE_V, RunFailed, read_figures, run_each

# loop of each amplifier's bench, its subcircuit and the sizer's name of its loaded peak
AMPLIFIERS = {
    "en": ("n", "error_amp_n", "peak_n"),
    "ep": ("p", "error_amp_p", "peak_p"),
}
CONFIG = "signoff/line_driver.toml"
KEY = "node_margins"
RATIO = (0.5, 2.0)

# the sizer's step and the model's figures are per 10 fF
STEP_FF = 10.0

# a hung signoff fails the study
TIMEOUT_S = 1800

# the sizer finds vout at its loaded peak to 0.1 mV, and one that puts vin there instead misses
# it by tens of mV
PEAK_TOLERANCE_V = 1e-3

# the sizer judges loop_n at peak_n and loop_p at peak_p, where the other output device is off
LABEL = re.compile(r"^(\S+) (\S+) uA (peak_n|peak_p) (loop_n|loop_p)$")


# model

def read_sizing(sizing_path):
    try:
        sizing = json.loads(Path(sizing_path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read {sizing_path}: {error}") from None
    return sizing if isinstance(sizing, dict) else {}


def model_node(sizing, sizing_path, amplifier, node):
    margins = sizing.get(KEY)
    if not isinstance(margins, dict):
        raise StudyError(f"{sizing_path} has no {KEY}")
    rows = [row for row in margins.get("nodes", [])
            if isinstance(row, dict) and row.get("amplifier") == amplifier and row.get("net") == node]
    if len(rows) != 1:
        raise StudyError(f"{sizing_path} holds {len(rows)} rows for {node} of {amplifier}, not 1")
    points = margins.get("point_pm_deg")
    changes = rows[0].get("point_changes_deg_per_10ff")
    if not isinstance(points, dict) or not isinstance(changes, dict):
        raise StudyError(f"{sizing_path}: {KEY} lacks the margins or changes of each point")
    return points, changes


# the judged point of the amplifier's loop with the least margin at a corner that signoff runs,
# among those that match the options given
def least_point(points, loop, corners, corner=None, ibias=None):
    candidates = []
    for label, pm in points.items():
        found = LABEL.match(label)
        if not found or found.group(3, 4) != (f"peak_{loop}", f"loop_{loop}"):
            continue
        if found.group(1) not in corners:
            continue
        at_corner, at_ibias = found.group(1), float(found.group(2))
        if corner is not None and at_corner != corner:
            continue
        if ibias is not None and not math.isclose(at_ibias, ibias):
            continue
        if not (isinstance(pm, (int, float)) and math.isfinite(pm)):
            raise StudyError(f"the model's margin at {label} is {pm}")
        candidates.append((pm, label, at_corner, at_ibias))
    if not candidates:
        raise StudyError(f"the model judges loop_{loop} at no point that matches, at the corners "
                         f"{', '.join(corners)}")
    return min(candidates)[2:]


# vin - vmid of the sizer's loaded peak, which must put vout where the bench's output point does
def model_vin(sizing, sizing_path, case, vmid):
    try:
        points = sizing["sizing"]["evaluation"]["points"]
    except (KeyError, TypeError):
        points = None
    if not isinstance(points, list):
        raise StudyError(f"{sizing_path} has no points of the sizer's evaluation")
    where = f"{case.peak} at {case.corner} and {case.ibias:g} uA"
    found = [point for point in points if isinstance(point, dict)
             and (point.get("corner"), point.get("point")) == (case.corner, case.peak)
             and number(point.get("ibias_ua")) is not None and math.isclose(point["ibias_ua"], case.ibias)]
    if len(found) != 1:
        raise StudyError(f"{sizing_path} holds {len(found)} points {where}, not 1")

    vin, vout = (number(found[0].get(name)) for name in ("vin_v", "vout_v"))
    if vin is None or vout is None:
        raise StudyError(f"{sizing_path} gives {where} vin_v {found[0].get('vin_v')} and "
                         f"vout_v {found[0].get('vout_v')}")
    target = LOOP_PEAK_V[f"loop_{case.loop}"]
    if abs(vout - vmid - target) > PEAK_TOLERANCE_V:
        raise StudyError(f"the model's {where} puts vout at {offset(vout - vmid)}, not at "
                         f"{offset(target)} where loop_{case.loop} reads its output point")
    return vin - vmid


# a finite number of a JSON or TOML file, or None
def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return float(value)


def model_change(changes, label):
    value = number(changes.get(label))
    if value is None:
        raise StudyError(f"the model's change at {label} is {changes.get(label)}, not a number")
    return value


# the corners of the sign-off configuration with their vdd, and the files it includes
def configuration():
    config = ROOT / CONFIG
    files = [config]
    corners = {}
    try:
        for path in files:
            data = tomllib.loads(path.read_text())
            corners |= {corner["name"]: corner.get("vdd") for corner in data.get("corner", [])}
            included = data.get("include", [])
            for name in [included] if isinstance(included, str) else included:
                files.append(ROOT / name)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"cannot read the sign-off configuration {config}: {error}") from None
    if not corners:
        raise StudyError(f"{config} and its includes name no corner")
    return files, corners


def nodes_of(netlist, amplifier):
    subckts = subcircuits(netlist)
    if amplifier not in subckts:
        raise StudyError(f"{netlist} holds no {amplifier}")
    ports, elements, _ = subckts[amplifier]
    return set(ports) | {node for _, members, _, _ in elements for node in members}


# verdict

def judge(measured, model):
    for value in (measured, model):
        if not math.isfinite(value):
            raise StudyError(f"a change of {value} degrees cannot be compared")
    if model == 0:
        return None, "agrees, neither moves" if measured == 0 else "miss: the model does not move"
    ratio = measured / model
    if ratio < 0:
        return ratio, "miss: wrong sign"
    if not RATIO[0] <= ratio <= RATIO[1]:
        return ratio, f"miss: ratio outside {RATIO[0]:g} to {RATIO[1]:g}"
    return ratio, "agrees"


# runs

class Case:
    def __init__(self, amplifier, node, corner, ibias, delta_ff, netlist, out):
        self.loop, self.subcircuit, self.peak = AMPLIFIERS[amplifier]
        self.amplifier, self.node = amplifier, node
        self.corner, self.ibias = corner, ibias
        self.delta_ff, self.netlist = delta_ff, netlist
        self.label = f"{corner} {ibias:g} uA {self.peak} loop_{self.loop}"
        self.folder = out / f"{amplifier}_{node}_{corner}_{ibias:g}ua_{self.peak}"


# a project root of its own: the sign-off configuration, the loop bench cut to its output point
# and the ibias, and the netlist, with the capacitor when one is given
def prepare(case, root, files, delta_ff):
    for path in files:
        target = root / path.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    bench = root / "benches" / f"loop_{case.loop}.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(point_deck(case.loop, case.ibias, "output"))
    netlist = root / "build/netlist/line_driver"
    if delta_ff:
        perturbed_netlist(case.netlist, netlist, case.subcircuit, case.node, delta_ff)
    else:
        shutil.copytree(case.netlist, netlist)


def run_signoff(job):
    case, files, delta_ff = job
    what = f"{delta_ff:g} fF on {case.node}" if delta_ff else "bare"
    root = case.folder / ("capacitor" if delta_ff else "bare")
    prepare(case, root, files, delta_ff)
    out = root / "run"
    command = ["signoff", "sim", CONFIG, f"loop_{case.loop}", "--schematic", "--corner", case.corner,
               "--samples", "0", "-j", "1", "--out", str(out.resolve())]
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"{what}: signoff did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise RunFailed(f"{what}: signoff did not start: {error}") from None
    printed = result.stdout + result.stderr
    (root / "signoff.log").write_text(printed)

    # signoff exits with 1 on a missed row, which is a measurement all the same
    row = f"pm_loop_{case.loop}"
    measured = re.search(rf"^row {row}, (met|missed) on the schematic:", printed, re.M)
    if result.returncode not in (0, 1) or not measured or (result.returncode == 1) != (measured.group(1) == "missed"):
        last = printed.strip().splitlines()[-1:] or ["no output"]
        raise RunFailed(f"{what}: signoff exited with {result.returncode}, measuring no {row} ({last[0]})")

    logs = sorted(out.glob(f"spec/loop_{case.loop}/*/run.log"))
    if len(logs) != 1:
        raise RunFailed(f"{what}: signoff left {len(logs)} run logs of loop_{case.loop} in {out}, not 1")
    log = logs[0].read_text()
    figures = read_figures(log, 0, logs[0].parent, counts={"pm_deg": 1})
    shift = read_point(case.loop, case.ibias, "output", log, figures, logs[0].parent)

    # the deck that ngspice ran must hold the copy
    ran = "\n".join(path.read_text() for path in sorted(logs[0].parent.glob("*.sp*")))
    if delta_ff:
        copied = f"cdelta {case.node} 0 {delta_ff:g}f" in ran
    else:
        copied = ".subckt" in ran.lower() and "cdelta" not in ran
    if not copied:
        raise RunFailed(f"{what}: the deck that signoff ran in {logs[0].parent} is not the prepared copy")
    return figures["pm_deg"][0], shift


# pm of the bare and the perturbed run, the change per step and the vin of the output point
def study(case, files, jobs):
    (bare, shift), (perturbed, again) = run_each(
        run_signoff, [(case, files, 0.0), (case, files, case.delta_ff)], jobs)
    if not math.isclose(shift, again, abs_tol=SHIFT_TOLERANCE_V):
        raise RunFailed(f"the run with {case.delta_ff:g} fF found vin at {offset(again)}, the bare run "
                        f"at {offset(shift)}")
    return bare, perturbed, (perturbed - bare) * STEP_FF / case.delta_ff, shift


def table(case, sizing, bare, perturbed, measured, model, shift, model_shift):
    ratio, verdict = judge(measured, model)
    lines = [f"loop_{case.loop} at {case.corner}, ibias {case.ibias:g} uA, vout at "
             f"{offset(LOOP_PEAK_V['loop_' + case.loop])} (vin at {offset(shift)} in the bench, "
             f"{offset(model_shift)} in the model), "
             f"{case.delta_ff:g} fF from {case.node} of {case.subcircuit} to ground",
             f"netlist {case.netlist}, model {sizing} at {case.label}",
             f"{'net':<8s} {'pm bare':>9s} {'pm with C':>10s} {'measured':>9s} {'model':>9s} "
             f"{'ratio':>7s}  verdict",
             f"{'':<8s} {'deg':>9s} {'deg':>10s} {'deg/10fF':>9s} {'deg/10fF':>9s}",
             f"{case.node:<8s} {bare:9.4f} {perturbed:10.4f} {measured:+9.4f} {model:+9.4f} "
             f"{'-' if ratio is None else f'{ratio:.3f}':>7s}  {verdict}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--amp", choices=AMPLIFIERS, default="ep")
    parser.add_argument("--node", default="n1")
    parser.add_argument("--delta-ff", type=float, default=50.0)
    parser.add_argument("--corner")
    parser.add_argument("--ibias", type=float)
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/line_driver"))
    parser.add_argument("--sizing", default=str(ROOT / "build/line_driver/sizing.json"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/node_margin"))
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    args = parser.parse_args(argv)
    if not (math.isfinite(args.delta_ff) and args.delta_ff > 0):
        parser.error("--delta-ff must be a positive number")
    if args.ibias is not None and not (math.isfinite(args.ibias) and args.ibias > 0):
        parser.error("--ibias must be a positive number")

    netlist = Path(args.netlist).resolve()
    try:
        if not (netlist / "line_driver.spice").is_file():
            raise StudyError(f"{netlist / 'line_driver.spice'} does not exist")
        loop, subcircuit, _ = AMPLIFIERS[args.amp]
        if args.node not in nodes_of(netlist, subcircuit):
            raise StudyError(f"{subcircuit} in {netlist} has no node {args.node}")
        files, corners = configuration()
        sizing = read_sizing(args.sizing)
        points, changes = model_node(sizing, args.sizing, args.amp, args.node)
        corner, ibias = least_point(points, loop, corners, args.corner, args.ibias)
        case = Case(args.amp, args.node, corner, ibias, args.delta_ff, netlist, Path(args.out))
        if case.folder.exists():
            shutil.rmtree(case.folder)
        model = model_change(changes, case.label)
        vdd = number(corners[corner])
        if vdd is None or vdd <= 0:
            raise StudyError(f"the sign-off configuration gives {corner} a vdd of {corners[corner]}")
        model_shift = model_vin(sizing, args.sizing, case, vdd / 2)
        bare, perturbed, measured, shift = study(case, files, args.jobs)
        text = table(case, args.sizing, bare, perturbed, measured, model, shift, model_shift)
    except (RunFailed, StudyError) as error:
        sys.exit(f"node_margin: {error}")
    (case.folder / "summary.txt").write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
