#!/usr/bin/env python3

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

from tt_iq import (CORNERS, LOOP_PEAK_V, ROOT, SHIFT_TOLERANCE_V, RunFailed, loop_points, run_bench,
                   run_each)

# bench and amplifier under test
LOOPS = {
    "n": ("loop_n.sp", "error_amp_n"),
    "p": ("loop_p.sp", "error_amp_p"),
}
POINTS = ("input", "output")

# the loop benches inject their signal through this source, from its first node
PROBE = "vprobe"
DELTA = "cdelta"

# frequency of the capacitance probe, far below every pole of the loops
PROBE_HZ = 1e5

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("a", "b", "bulk"),
    "cap_cmim": ("plus", "minus"),
}

# the kit's PSP prints its intrinsic matrix as c_xy = -dQx/dVy and c_xx = dQx/dVx, and the
# overlap and junction capacitances apart from it
INTRINSIC = tuple(f"c{x}{y}" for x in "dgsb" for y in "dgsb" if x != y)
EXTRINSIC = {"cgsol": "gs", "cgdol": "gd", "cjs": "sb", "cjd": "db"}


class StudyError(Exception):
    pass


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StudyError(f"a continuation line opens the text: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# name, nodes, model (the element letter for a primitive) and parameter words of one line
def element(line):
    words = line.split()
    name = words[0].lower()
    if name[0] == "x":
        end = next((i for i, word in enumerate(words) if "=" in word), len(words))
        if end < 3:
            raise StudyError(f"cannot read the instance {line}")
        return name, [word.lower() for word in words[1:end - 1]], words[end - 1].lower(), words[end:]
    if name[0] in "vircl" and len(words) >= 3:
        return name, [words[1].lower(), words[2].lower()], name[0], words[3:]
    raise StudyError(f"cannot read the element {line}")


# every subcircuit of a netlist folder as its ports and elements, with the file it stands in
def subcircuits(folder):
    found = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:]], [], path.name)
            elif key == ".ends":
                current = None
            elif key.startswith("."):
                continue
            elif current is None:
                raise StudyError(f"{path.name} holds {words[0]} outside a subcircuit")
            else:
                found[current][1].append(element(line))
    if not found:
        raise StudyError(f"{folder} holds no subcircuit")
    return found


# the element lines of a deck ahead of its control section
def deck_elements(text):
    elements = []
    for line in logical_lines(text.split("\n.control", 1)[0]):
        if not line.startswith("."):
            elements.append(element(line))
    return elements


# kit devices and bench elements with the bench net on each terminal, and every subcircuit
# instance as (path, subcircuit, net of each of its nodes)
def expand(elements, subckts, path="", nets=None):
    nets = nets or {}
    devices = []
    blocks = []
    for name, nodes, model, params in elements:
        full = f"{path}{name}"
        bench = [nets.get(node, node) for node in nodes]
        if name[0] == "x" and model in subckts:
            ports, inner, _ = subckts[model]
            if len(ports) != len(nodes):
                raise StudyError(f"{full} joins {len(nodes)} nodes to the {len(ports)} ports of {model}")
            mapping = dict(zip(ports, bench))
            local = [node for _, members, _, _ in inner for node in members]
            for node in local:
                mapping.setdefault(node, "0" if node == "0" else f"{full}.{node}")
            blocks.append((full, model, mapping))
            more_devices, more_blocks = expand(inner, subckts, f"{full}.", mapping)
            devices += more_devices
            blocks += more_blocks
        elif name[0] == "x":
            if model not in TERMINALS:
                raise StudyError(f"{full} is a {model}, which is neither a subcircuit nor a known kit device")
            if len(nodes) != len(TERMINALS[model]):
                raise StudyError(f"{full} has {len(nodes)} nodes, a {model} has {len(TERMINALS[model])}")
            devices.append((full, model, dict(zip(TERMINALS[model], bench)), params))
        else:
            devices.append((full, model, dict(zip(("plus", "minus"), bench)), params))
    return devices, blocks


# the nodes of the amplifier in order of appearance with their bench nets, and the nodes that
# are left alone because a source of the bench holds them, each with its reason
def amplifier_nodes(amplifier, subckts, devices, blocks):
    found = [mapping for _, model, mapping in blocks if model == amplifier]
    if len(found) != 1:
        raise StudyError(f"the bench holds {len(found)} instances of {amplifier}, not 1")
    mapping = found[0]
    ports, inner, _ = subckts[amplifier]
    order = list(dict.fromkeys(ports + [node for _, members, _, _ in inner for node in members]))

    # a source stacked on a held node holds its other node as well
    held = {"0": "ground"}
    sources = [(name, terminals) for name, model, terminals, _ in devices if model == "v"]
    while True:
        more = [(name, terminals["plus"]) for name, terminals in sources
                if terminals["minus"] in held and terminals["plus"] not in held]
        if not more:
            break
        for name, net in more:
            held.setdefault(net, f"held by source {name}")
    probe = [terminals for name, _, terminals, _ in devices if name == PROBE]
    if len(probe) != 1:
        raise StudyError(f"the bench has no source {PROBE} to inject the loop signal")
    held.setdefault(probe[0]["plus"], f"the node where {PROBE} injects the loop signal")

    perturbed, skipped = [], []
    for node in order:
        net = mapping[node]
        if net in held:
            skipped.append((node, net, held[net]))
        else:
            perturbed.append((node, net))
    return perturbed, skipped


# decks

# the loop bench cut to one point and one ibias, the measurement left as it is
def point_deck(loop, ibias, point):
    text = (ROOT / "benches" / LOOPS[loop][0]).read_text()
    for name, value in (("point", point), ("ib", f"{ibias:g}")):
        pattern = re.compile(rf"^(\s*foreach {name}) .*$", re.M)
        if len(pattern.findall(text)) != 1:
            raise StudyError(f"{LOOPS[loop][0]} has no single foreach over {name}")
        text = pattern.sub(lambda match: f"{match.group(1)} {value}", text)
    return text


# the loop bench's circuit with a control section of its own, at vin = vmid + shift
def circuit_deck(loop, ibias, shift, control):
    text = (ROOT / "benches" / LOOPS[loop][0]).read_text().split("\n.control", 1)[0]
    return "\n".join([text.rstrip(), "", ".control", f"alterparam shift = {shift:g}",
                      f"alterparam ibias_ua = {ibias:g}", "reset", *control, ".endc", ".end", ""])


# a copy of the netlist with a capacitor from one node of the amplifier to ground
def perturbed_netlist(source, folder, amplifier, node, delta_ff):
    folder.mkdir(parents=True, exist_ok=True)
    inserted = 0
    for path in source.glob("*.spice"):
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines):
            if line.split()[:2] == [".ends", amplifier]:
                lines.insert(index, f"{DELTA} {node} 0 {delta_ff:g}f")
                inserted += 1
                break
        (folder / path.name).write_text("\n".join(lines) + "\n")
    if inserted != 1:
        raise StudyError(f"{source} closes {amplifier} {inserted} times, not once")
    return folder


# one deck that probes a bench net: every device on it copied with each terminal held at its
# operating point, the net driven for AC, and the kit's capacitances printed after an op
def probe_deck(net, touching, voltages):
    lines = [f"* capacitance of {net}", f"Vnode node 0 dc {voltages[net]:.9g} ac 1"]
    control = []
    held = 0
    for index, (name, model, terminals, params) in enumerate(touching, 1):
        nodes = []
        for terminal, other in terminals.items():
            if other == net:
                nodes.append("node")
            elif other == "0":
                nodes.append("0")
            else:
                held += 1
                nodes.append(f"h{held}")
                lines.append(f"Vh{held} h{held} 0 dc {voltages[other]:.9g}")
        if model in MOS:
            lines.append(" ".join([f"X{index}", *nodes, model, *params]))
            for param in INTRINSIC + tuple(EXTRINSIC):
                control.append(f"let op_{index}_{param} = @n.x{index}.n{model}[{param}]")
        elif model == "cap_cmim":
            lines.append(" ".join([f"X{index}", *nodes, model, *params]))
            control.append(f"let op_{index}_c = @c.x{index}.c1[capacitance]")
        elif model == "rppd":
            lines.append(" ".join([f"X{index}", *nodes, model, *params]))
        elif model == "c":
            lines.append(" ".join([f"C{index}", *nodes, *params]))
            control.append(f"let op_{index}_c = @c{index}[capacitance]")
        else:
            raise StudyError(f"cannot probe {name}, a {model}")
    names = [line.split()[1] for line in control]
    return "\n".join([*lines, "", ".control", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                      f"let c_ac = -imag(i(vnode)) / (2 * pi * {PROBE_HZ:g})", "print c_ac",
                      "op", *control, *(f"print {name}" for name in names), ".endc", ".end", ""])


# devices on a net that hold capacitance: kit devices and the bench's capacitors
def touching(net, devices):
    return [device for device in devices
            if device[1] in TERMINALS or device[1] == "c"
            if net in device[2].values()]


# the capacitance that the kit prints at the op for the terminals of the net, and the devices
# that print none
def op_capacitance(net, touching, figures):
    total = 0.0
    unread = []
    for index, (name, model, terminals, _) in enumerate(touching, 1):
        on = {terminal for terminal, other in terminals.items() if other == net}
        if model in MOS:
            value = {param: figures[f"op_{index}_{param}"][0] for param in INTRINSIC + tuple(EXTRINSIC)}
            total += sum(value[f"c{x}{y}"] for x in on for y in "dgsb" if y not in on)
            total += sum(value[param] for param, (x, y) in EXTRINSIC.items()
                         if (x in on) != (y in on))
        elif model in ("cap_cmim", "c"):
            if len(on) == 1:
                total += figures[f"op_{index}_c"][0]
        else:
            unread.append(name)
    return total, unread


# runs

class Case:
    def __init__(self, loop, corner, ibias, point, netlist, out, delta_ff):
        self.loop, self.corner, self.ibias, self.point = loop, corner, ibias, point
        self.netlist, self.delta_ff = netlist, delta_ff
        self.name = f"{loop}_{corner}_{ibias:g}ua_{point}"
        self.folder = out / self.name
        self.amplifier = LOOPS[loop][1]

    def title(self, what):
        return f"loop_{self.loop} {what} at {self.corner}, {self.ibias:g} uA, {self.point}"


# the single point of a cut loop bench, which must be the one asked for; returns vin - vmid
def read_point(loop, ibias, point, printed, figures, folder):
    found = loop_points(f"loop_{loop}", printed, figures, folder)
    if len(found) != 1 or not (math.isclose(float(found[0][0]), ibias) and found[0][1] == point):
        ran = ", ".join(f"ibias {at} uA at the {which} point" for at, which, _ in found)
        raise RunFailed(f"ngspice in {folder} ran {ran or 'no point'}, "
                        f"not ibias {ibias:g} uA at the {point} point")
    return found[0][2]


def run_loop(job):
    case, node = job
    folder = case.folder / f"loop_{node or 'none'}"
    try:
        netlist = case.netlist
        if node:
            netlist = perturbed_netlist(case.netlist, folder / "netlist", case.amplifier, node,
                                        case.delta_ff)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "bench.sp").write_text(point_deck(case.loop, case.ibias, case.point))
        figures = run_bench(folder, (folder / "bench.sp").resolve(), netlist,
                            case.title(f"with {case.delta_ff:g} fF on {node}" if node else "unperturbed"),
                            CORNERS[case.corner], counts={"p2_mhz": 1, "pm_deg": 1, "ugf_mhz": 1})
        shift = read_point(case.loop, case.ibias, case.point, (folder / "run.log").read_text(), figures,
                           folder)
    except RunFailed as error:
        raise RunFailed(f"{case.name}, {node or 'unperturbed'}: {error}") from None
    p2 = figures["p2_mhz"][0]
    if p2 <= 0:
        raise RunFailed(f"{case.name}, {node or 'unperturbed'}: p2 reads {p2} MHz")
    return p2, figures["ugf_mhz"][0], figures["pm_deg"][0], shift


def run_op(case, nets, shift):
    folder = case.folder / "op"
    names = {net: f"v_{index}" for index, net in enumerate(nets)}
    control = ["op", *(f"let {name} = v({net})" for net, name in names.items()),
               *(f"print {name}" for name in names.values())]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(circuit_deck(case.loop, case.ibias, shift, control))
    try:
        figures = run_bench(folder, (folder / "bench.sp").resolve(), case.netlist,
                            case.title("operating point"), CORNERS[case.corner],
                            counts={name: 1 for name in names.values()})
    except RunFailed as error:
        raise RunFailed(f"{case.name}, operating point: {error}") from None
    return {net: figures[name][0] for net, name in names.items()}


def run_probe(job):
    case, node, net, devices, voltages = job
    folder = case.folder / f"cap_{node}"
    deck = probe_deck(net, devices, voltages)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(deck)
    counts = {"c_ac": 1, **{line.split()[1]: 1 for line in deck.splitlines() if line.startswith("let op_")}}
    try:
        figures = run_bench(folder, (folder / "bench.sp").resolve(), case.netlist,
                            case.title(f"capacitance of {node}"), CORNERS[case.corner],
                            counts=counts)
    except RunFailed as error:
        raise RunFailed(f"{case.name}, capacitance of {node}: {error}") from None
    ac = figures["c_ac"][0]
    if ac <= 0:
        raise RunFailed(f"{case.name}: {node} probes at {ac} F, not a capacitance")
    op, unread = op_capacitance(net, devices, figures)
    return ac, op, unread


# shares

# p2 of a node against the unperturbed p2: the shift in MHz per 10 fF, the change of 1/p2 as a
# fraction of 1/p2 per 10 fF, and the node's share of 1/p2 when its capacitance is known
def node_figures(base_mhz, p2_mhz, delta_ff, capacitance_ff=None):
    for value in (base_mhz, p2_mhz, delta_ff):
        if not (math.isfinite(value) and value > 0):
            raise StudyError(f"p2 {p2_mhz} MHz against {base_mhz} MHz with {delta_ff} fF "
                             f"cannot be compared")
    per_ff = (base_mhz / p2_mhz - 1) / delta_ff
    share = None
    if capacitance_ff is not None:
        if not (math.isfinite(capacitance_ff) and capacitance_ff > 0):
            raise StudyError(f"a capacitance of {capacitance_ff} fF gives no share")
        share = per_ff * capacitance_ff
    return (p2_mhz - base_mhz) * 10 / delta_ff, per_ff * 10, share


# the rows with a share by share, greatest first, then the rest in their own order; a share
# below zero (p2 rises with the capacitor) keeps its place at the foot of the ranking
def ranking(rows):
    ranked = sorted((row for row in rows if row["share"] is not None), key=lambda row: -row["share"])
    for place, row in enumerate(ranked, 1):
        row["rank"] = place
    return ranked + [row for row in rows if row["share"] is None]


def offset(volts):
    return f"vmid {'-' if volts < 0 else '+'} {abs(volts):g} V"


def table(case, base, rows, skipped, unread):
    mos, res, cap, temp, vdd = CORNERS[case.corner]
    p2, ugf, pm, vin_shift = base
    peak = offset(LOOP_PEAK_V[f"loop_{case.loop}"])
    where = {"input": f"vin = {peak} (input point)",
             "output": f"vout = {peak} (output point, vin = {offset(vin_shift)})"}
    lines = [f"loop_{case.loop}, {case.corner} ({mos}, {res}, {cap}, {temp} C, {vdd:g} V), "
             f"ibias {case.ibias:g} uA, {where[case.point]}, {case.delta_ff:g} fF a node",
             f"netlist {case.netlist}",
             f"unperturbed: p2 {p2:.3f} MHz, ugf {ugf:.3f} MHz, pm {pm:.2f} degrees",
             f"{'rank':>4s}  {'node':<8s} {'net':<18s} {'p2 MHz':>9s} {'MHz/10fF':>9s} "
             f"{'1/p2 %/10fF':>11s} {'C op fF':>9s} {'C ac fF':>9s} {'share %':>8s}"]
    for row in ranking(rows):
        rank = f"{row['rank']:4d}" if row["share"] is not None else "   -"
        capacitance = (f"{row['op_ff']:9.1f} {row['ac_ff']:9.1f}" if row["share"] is not None
                       else f"{'-':>9s} {'-':>9s}")
        share = f"{row['share'] * 100:8.1f}" if row["share"] is not None else f"{'-':>8s}"
        note = ""
        if row["share"] is None:
            note = f"  not ranked: {row['reason']}"
        elif row["share"] < 0:
            note = "  raises p2"
        lines.append(f"{rank}  {row['node']:<8s} {row['net']:<18s} {row['p2']:9.3f} "
                     f"{row['shift']:9.3f} {row['per_10ff'] * 100:11.4f} {capacitance} {share}{note}")
    if skipped:
        lines.append("not perturbed: " + ", ".join(f"{node} ({net}, {reason})"
                                                   for node, net, reason in skipped))
    if unread:
        lines.append("C op leaves out the rppd resistors, which print no capacitance at their "
                     "operating point: " + ", ".join(f"{name} ({', '.join(nodes)})"
                                                     for name, nodes in unread.items()))
    return "\n".join(lines)


def study(case, jobs):
    subckts = subcircuits(case.netlist)
    if case.amplifier not in subckts:
        raise StudyError(f"{case.netlist} holds no {case.amplifier}")
    bench = point_deck(case.loop, case.ibias, case.point)
    devices, blocks = expand(deck_elements(bench), subckts)
    perturbed, skipped = amplifier_nodes(case.amplifier, subckts, devices, blocks)

    # loop gain with and without a capacitor on each node
    results = run_each(run_loop, [(case, None)] + [(case, node) for node, _ in perturbed], jobs)
    base, p2s = results[0], [result[0] for result in results[1:]]

    # a capacitor leaves the dc point alone, so every output point must sit at the same vin
    for (node, _), result in zip(perturbed, results[1:]):
        if not math.isclose(result[3], base[3], abs_tol=SHIFT_TOLERANCE_V):
            raise RunFailed(f"{case.name}, {node}: vin at {offset(result[3])}, where the unperturbed "
                            f"run had {offset(base[3])}")

    # capacitance of each node at the operating point
    groups = {net: touching(net, devices) for _, net in perturbed}
    probed = [(node, net) for node, net in perturbed if groups[net]]
    nets = sorted({other for group in groups.values() for _, _, terminals, _ in group
                   for other in terminals.values() if other != "0"})
    voltages = run_op(case, nets, base[3])
    probes = dict(zip(probed, run_each(run_probe, [(case, node, net, groups[net], voltages)
                                                   for node, net in probed], jobs)))

    rows = []
    unread = {}
    for (node, net), p2 in zip(perturbed, p2s):
        if (node, net) not in probes:
            shift, per_10ff, share = node_figures(base[0], p2, case.delta_ff)
            rows.append(dict(node=node, net=net, p2=p2, shift=shift, per_10ff=per_10ff,
                             share=None, reason="no device with capacitance on it"))
            continue
        ac, op, missing = probes[node, net]
        shift, per_10ff, share = node_figures(base[0], p2, case.delta_ff, ac * 1e15)
        rows.append(dict(node=node, net=net, p2=p2, shift=shift, per_10ff=per_10ff,
                         op_ff=op * 1e15, ac_ff=ac * 1e15, share=share))
        for name in missing:
            unread.setdefault(name, []).append(node)
    return table(case, base, rows, skipped, unread)


# every case in the output folder, this run's and earlier ones, into one summary; a case that
# failed was cleared before it ran, so it drops out
def gather(out):
    cases = sorted(out.glob("*/summary.txt"))
    summary = out / "summary.txt"
    if cases:
        summary.write_text("\n".join(path.read_text() for path in cases))
    elif summary.exists():
        summary.unlink()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", choices=LOOPS, default="n")
    parser.add_argument("--corner", choices=CORNERS, default="ff")
    parser.add_argument("--ibias", type=float, default=5.6)
    parser.add_argument("--point", choices=POINTS, nargs="+", default=["output"])
    parser.add_argument("--delta-ff", type=float, default=20.0)
    parser.add_argument("--netlist", default=str(ROOT / "netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/p2_nodes"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if not (math.isfinite(args.delta_ff) and args.delta_ff > 0):
        parser.error("--delta-ff must be a positive number")
    if not (math.isfinite(args.ibias) and args.ibias > 0):
        parser.error("--ibias must be a positive number")

    netlist = Path(args.netlist).resolve()
    out = Path(args.out)
    if not (netlist / "line_driver.spice").is_file():
        sys.exit(f"p2_nodes: {netlist / 'line_driver.spice'} does not exist")

    tables = []
    try:
        for point in dict.fromkeys(args.point):
            case = Case(args.loop, args.corner, args.ibias, point, netlist, out, args.delta_ff)
            if case.folder.exists():
                shutil.rmtree(case.folder)
            text = study(case, args.jobs)
            (case.folder / "summary.txt").write_text(text + "\n")
            tables.append(text)
    except (RunFailed, StudyError) as error:
        gather(out)
        sys.exit(f"p2_nodes: {error}")
    print("\n\n".join(tables))
    gather(out)


if __name__ == "__main__":
    main()
