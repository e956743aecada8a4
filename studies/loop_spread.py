#!/usr/bin/env python3

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

from fingers import FingerError, devices
from tt_iq import CORNERS, ROOT, RunFailed, run_bench, run_each

# in the order of the deck's foreach loops, vin offset outside and ibias inside
POINTS = (("rest", "0"), ("peak_n", "-0.5"), ("peak_p", "0.5"))
IBIAS_UA = ("5.6", "7.5", "9.4")

FIGURES = ("gate_n_v", "gate_p_v", "mn_gm_ms", "mp_gm_ms", "en_input_gm_ms", "ep_input_gm_ms",
           "en_rd_ohm", "ep_rd_ohm", "en_rc_ohm", "ep_rc_ohm", "en_cc_pf", "ep_cc_pf")
COUNTS = {name: len(POINTS) * len(IBIAS_UA) for name in FIGURES}

# run_bench sets rload to 50 ohm
LOAD_OHM = 50.0

# amplifier, its subcircuit, the output device it drives, its gate figure and its loaded peak
Loop = namedtuple("Loop", "amplifier cell device gate peak")
LOOPS = {
    "loop_n": Loop("en", "error_amp_n", "MN", "gate_n_v", "peak_n"),
    "loop_p": Loop("ep", "error_amp_p", "MP", "gate_p_v", "peak_p"),
}

# instance of line_driver in the deck
DUT = "xdut"

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
CAPACITOR = "cap_cmim"

# a MOS device is every finger instance of it, a resistor or capacitor its one instance
Element = namedtuple("Element", "name nodes model instances")
Amplifier = namedtuple("Amplifier", "instance input resistor lead capacitor")


class StudyError(Exception):
    pass


# ports and elements of every subcircuit in the folder, with the finger instances of each MOS
# gathered into its device
# An element keeps only the fields without "=", so its model is the last of them.
def subcircuits(folder):
    found = {}
    for path in sorted(folder.glob("*.spice")):
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        current = None
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = found[words[1].lower()] = ([word.lower() for word in words[2:]], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith(".") and len(words) > 2:
                nodes = [word.lower() for word in words[1:-1]]
                current[1].append(Element(words[0], nodes, words[-1].lower(), (words[0],)))
    return {name: (ports, gathered(name, elements)) for name, (ports, elements) in found.items()}


# The fingers of a MOS must agree in nodes and model, as the netlist writer draws them. The
# parameters are not read here.
def gathered(cell, elements):
    mos = [element for element in elements if element.model in MOS]
    try:
        found = devices([(element.name, (*element.nodes, element.model)) for element in mos])
    except FingerError as error:
        raise StudyError(f"{cell}: {error}") from None
    first = {instances[0]: device for device, instances in found.items()}
    merged = []
    for element in elements:
        if element.model not in MOS:
            merged.append(element)
        elif element.name in first:
            device = first[element.name]
            merged.append(Element(device, element.nodes, element.model, tuple(found[device])))
    return merged


def only(elements, what, cell):
    if len(elements) != 1:
        names = ", ".join(element.name for element in elements) or "none"
        raise StudyError(f"{cell} has {names} as {what}, not exactly one")
    return elements[0]


# the devices of one amplifier that the deck reads: the input device on fb, the resistor on its
# source, the lead devices from out to the lead node and C_C from the lead node to vout
def amplifier_devices(circuits, cell):
    for name in ("line_driver", cell):
        if name not in circuits:
            raise StudyError(f"the netlist holds no subcircuit {name}")
    instance = only([element for element in circuits["line_driver"][1] if element.model == cell],
                    f"instance of {cell}", "line_driver")
    ports, elements = circuits[cell]
    for port in ("fb", "out", "vout"):
        if port not in ports:
            raise StudyError(f"{cell} has no port {port}")
    for element in elements:
        if element.model in MOS and len(element.nodes) != 4:
            raise StudyError(f"{cell} has {element.name} with {len(element.nodes)} nodes, not 4")

    input_device = only([element for element in elements
                         if element.model in MOS and element.nodes[1] == "fb"],
                        "device on fb", cell)
    source = input_device.nodes[2]
    resistor = only([element for element in elements
                     if element.model in RESISTORS and source in element.nodes[:2]],
                    f"resistor on {source}", cell)

    capacitor = only([element for element in elements
                      if element.model == CAPACITOR and "vout" in element.nodes[:2]],
                     "capacitor on vout", cell)
    lead = next((node for node in capacitor.nodes[:2] if node != "vout"), None)
    if lead is None:
        raise StudyError(f"{cell} has {capacitor.name} with both plates on vout")
    on_lead = [element for element in elements if lead in element.nodes and element is not capacitor]
    devices = [element for element in on_lead
               if element.model in MOS and {element.nodes[0], element.nodes[2]} == {"out", lead}]
    if not devices:
        raise StudyError(f"{cell} has no device from out to the lead node {lead}")
    strays = [element.name for element in on_lead if element not in devices]
    if strays:
        raise StudyError(f"{cell} has {', '.join(strays)} on the lead node {lead}, "
                         f"which R_C would leave out")
    return Amplifier(instance.name, input_device, resistor, devices, capacitor)


# one figure of an element, summed over its instances
def vector(amplifier, element, name):
    terms = []
    for instance in element.instances:
        path = f"{DUT}.{amplifier.instance}.{instance}".lower()
        if element.model in MOS:
            terms.append(f"@n.{path}.n{element.model}[{name}]")
        elif element.model in RESISTORS:
            terms.append(f"@n.{path}.nr1[{name}]")
        else:
            terms.append(f"@c.{path}.c1[{name}]")
    return " + ".join(terms)


# RD is read as r_dc of the kit's r3_cmc instance, its voltage over its current with both heads.
# r_ac leaves the heads out and reads 70 ohm low at 1 um width.
def control_block(amplifiers):
    lines = [".control"]
    for loop in LOOPS.values():
        amplifier = amplifiers[loop.amplifier]
        lead = " + ".join(vector(amplifier, device, "gds") for device in amplifier.lead)
        lines += [
            f'set {loop.amplifier}_input_gm = "{vector(amplifier, amplifier.input, "gm")}"',
            f'set {loop.amplifier}_rd = "{vector(amplifier, amplifier.resistor, "r_dc")}"',
            f'set {loop.amplifier}_lead_gds = "{lead}"',
            f'set {loop.amplifier}_cc = "{vector(amplifier, amplifier.capacitor, "capacitance")}"',
        ]
    lines.append(".endc")
    return lines


def netlist_amplifiers(netlist):
    circuits = subcircuits(netlist)
    return {loop.amplifier: amplifier_devices(circuits, loop.cell) for loop in LOOPS.values()}


def degenerated_gm(gm, rd):
    return gm / (1 + gm * rd / 2)


def output_factor(gm, load):
    return gm * load / (1 + gm * load)


# one dict of figures a point, in the deck's order
def corner_points(corner, printed, figures, folder):
    expected = [(ibias, shift) for _, shift in POINTS for ibias in IBIAS_UA]
    ran = re.findall(r"^point: ibias (\S+) uA, vin at vmid \+ (\S+) V$", printed, re.M)
    if ran != expected:
        said = ", ".join(f"{ibias} uA at {shift} V" for ibias, shift in ran) or "none"
        raise RunFailed(f"ngspice in {folder} ran {said}, not the points of the deck")

    points = []
    for index, (ibias, shift) in enumerate(expected):
        point = next(name for name, offset in POINTS if offset == shift)
        values = {name: figures[name][index] for name in FIGURES}
        for name, value in values.items():
            if not name.startswith("gate") and value <= 0:
                raise RunFailed(f"ngspice in {folder} printed {name} = {value} at {ibias} uA, "
                                f"{point}, which must be positive")
        points.append({"corner": corner, "ibias": ibias, "point": point, **values})
    return points


# the figures of one loop at every point
def loop_rows(points, name):
    loop = LOOPS[name]
    amplifier = loop.amplifier
    rows = []
    for point in points:
        gm_out_ms = point[f"{loop.device.lower()}_gm_ms"]
        gm_input_ms = point[f"{amplifier}_input_gm_ms"]
        rd_ohm = point[f"{amplifier}_rd_ohm"]
        rows.append({
            "loop": name, "corner": point["corner"], "ibias": point["ibias"], "point": point["point"],
            "gate_v": point[loop.gate], "gm_out_ms": gm_out_ms,
            "factor": output_factor(gm_out_ms * 1e-3, LOAD_OHM),
            "gm_input_ms": gm_input_ms, "rd_ohm": rd_ohm,
            "gm_in_ms": degenerated_gm(gm_input_ms * 1e-3, rd_ohm) * 1e3,
            "rc_ohm": point[f"{amplifier}_rc_ohm"], "cc_pf": point[f"{amplifier}_cc_pf"],
        })
    return rows


# peak over rest at every corner and ibias, ff over ss at rest and 9.4 over 5.6 uA at tt and rest
# The last two are None when their corners were not run.
def ratios(rows):
    index = {(row["loop"], row["corner"], row["ibias"], row["point"]): row for row in rows}
    corners = list(dict.fromkeys(row["corner"] for row in rows))

    swing = []
    for name, loop in LOOPS.items():
        for corner in corners:
            for ibias in IBIAS_UA:
                rest = index[(name, corner, ibias, "rest")]
                peak = index[(name, corner, ibias, loop.peak)]
                swing.append((name, loop.peak, corner, ibias, peak["factor"] / rest["factor"],
                              peak["rc_ohm"] / rest["rc_ohm"]))

    spread = None
    if "ff" in corners and "ss" in corners:
        spread = []
        for name in LOOPS:
            for ibias in IBIAS_UA:
                fast = index[(name, "ff", ibias, "rest")]
                slow = index[(name, "ss", ibias, "rest")]
                spread.append((name, ibias, fast["gm_in_ms"] / slow["gm_in_ms"],
                               fast["factor"] / slow["factor"], fast["cc_pf"] / slow["cc_pf"]))

    bias = None
    if "tt" in corners:
        bias = []
        for name in LOOPS:
            high = index[(name, "tt", IBIAS_UA[-1], "rest")]
            low = index[(name, "tt", IBIAS_UA[0], "rest")]
            bias.append((name, high["gm_in_ms"] / low["gm_in_ms"], high["factor"] / low["factor"]))
    return swing, spread, bias


def bare(name):
    return name[1:] if name[:1].upper() == "X" else name


def point_table(rows, name, amplifier):
    loop = LOOPS[name]
    gate = "gate_n from vss" if loop.gate == "gate_n_v" else "vdd - gate_p"
    input_name = bare(amplifier.input.name)
    lead = " and ".join(bare(device.name) for device in amplifier.lead)
    lines = [
        f"{name}: {loop.cell} ({bare(amplifier.instance)}) drives {loop.device}, gate V is {gate}, "
        f"input {input_name}, RD {bare(amplifier.resistor.name)}, R_C of {lead}, "
        f"C_C {bare(amplifier.capacitor.name)}",
        f"{'corner':<6s} {'ibias uA':>8s} {'point':<6s} {'gate V':>7s} {'gm ' + loop.device + ' mS':>9s} "
        f"{'factor':>6s} {'gm ' + input_name + ' mS':>9s} {'RD ohm':>7s} {'gm_in mS':>8s} "
        f"{'R_C ohm':>8s} {'C_C pF':>7s}",
    ]
    for row in rows:
        lines.append(
            f"{row['corner']:<6s} {row['ibias']:>8s} {row['point']:<6s} {row['gate_v']:7.3f} "
            f"{row['gm_out_ms']:9.3f} {row['factor']:6.3f} {row['gm_input_ms']:9.3f} "
            f"{row['rd_ohm']:7.0f} {row['gm_in_ms']:8.3f} {row['rc_ohm']:8.0f} {row['cc_pf']:7.3f}")
    return lines


def ratio_table(swing, spread, bias):
    lines = ["peak over rest",
             f"{'loop':<6s} {'peak':<6s} {'corner':<6s} {'ibias uA':>8s} {'factor':>6s} {'R_C':>6s}"]
    for name, peak, corner, ibias, factor, rc in swing:
        lines.append(f"{name:<6s} {peak:<6s} {corner:<6s} {ibias:>8s} {factor:6.3f} {rc:6.3f}")

    lines += ["", "ff over ss at rest"]
    if spread is None:
        lines.append("not made, because ff and ss were not both run")
    else:
        lines.append(f"{'loop':<6s} {'ibias uA':>8s} {'gm_in':>6s} {'factor':>6s} {'C_C':>6s}")
        for name, ibias, gm_in, factor, cc in spread:
            lines.append(f"{name:<6s} {ibias:>8s} {gm_in:6.3f} {factor:6.3f} {cc:6.3f}")

    lines += ["", f"{IBIAS_UA[-1]} over {IBIAS_UA[0]} uA at tt and rest"]
    if bias is None:
        lines.append("not made, because tt was not run")
    else:
        lines.append(f"{'loop':<6s} {'gm_in':>6s} {'factor':>6s}")
        for name, gm_in, factor in bias:
            lines.append(f"{name:<6s} {gm_in:6.3f} {factor:6.3f}")
    return lines


def run(job):
    corner, folder, netlist, block = job
    try:
        figures = run_bench(folder, "spread.sp", netlist, f"spread at {corner}", CORNERS[corner],
                            extra=block, counts=COUNTS)
        return corner_points(corner, (folder / "run.log").read_text(), figures, folder)
    except RunFailed as error:
        raise RunFailed(f"{corner}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/loop_spread"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    args = parser.parse_args(argv)

    netlist = Path(args.netlist)
    out = Path(args.out)
    if not (netlist / "line_driver.spice").is_file():
        sys.exit(f"loop_spread: {netlist / 'line_driver.spice'} does not exist")

    # an old summary must not outlive a failed run
    summary = out / "summary.txt"
    summary.unlink(missing_ok=True)

    try:
        amplifiers = netlist_amplifiers(netlist)
        block = control_block(amplifiers)
        jobs = [(corner, out / corner, netlist, block) for corner in dict.fromkeys(args.corners)]
        points = [point for result in run_each(run, jobs, args.jobs) for point in result]
    except (RunFailed, StudyError) as error:
        sys.exit(f"loop_spread: {error}")

    lines = ["RD is r_dc of the kit's r3_cmc instance and C_C the capacitance of its MIM instance, "
             "both from the operating point", ""]
    rows = []
    for name, loop in LOOPS.items():
        loop_points = loop_rows(points, name)
        rows += loop_points
        lines += point_table(loop_points, name, amplifiers[loop.amplifier]) + [""]
    lines += ratio_table(*ratios(rows))

    text = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    summary.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
