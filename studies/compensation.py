#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tt_iq import CORNERS, LOOP_PEAK_V, RunFailed, loop_points, read_figures, run_each, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

BENCHES = ("loop_n", "loop_p", "ac", "dc")

# in the order of the decks' foreach, the loop benches' point outside and ibias inside
IBIAS_UA = ("5.6", "7.5", "9.4")
POINTS = ("input", "output")

# rppd and cap_cmim at the typical corner, as the sizer's circuit model has them
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
CMIM_AREA_FF_PER_UM2 = 1.5
CMIM_PERIMETER_FF_PER_UM = 0.04


# the last revision whose netlist carries the compensation across the mirror device
BASE_REVISION = "971ec45"
CELLS = ("bias_network", "error_amp_n", "error_amp_p", "iq_control", "output_pair", "line_driver")


class Netlist:
    def __init__(self, revision):
        self.files = {}
        for cell in CELLS:
            shown = subprocess.run(["git", "show", f"{revision}:netlist/line_driver/{cell}.spice"],
                                   cwd=ROOT, capture_output=True, text=True)
            if shown.returncode != 0:
                raise SystemExit(f"compensation: {cell} at {revision}: {shown.stderr.strip()}")
            self.files[f"{cell}.spice"] = shown.stdout

    def device(self, name):
        for file, text in self.files.items():
            for line in text.splitlines():
                if line.split()[:1] == [name]:
                    return file, line
        raise SystemExit(f"compensation: no device {name} in the netlist")

    def replace(self, name, lines):
        file, line = self.device(name)
        self.files[file] = self.files[file].replace(line + "\n", "".join(x + "\n" for x in lines))

    def rescale(self, name, length_um, width_over_length):
        file, line = self.device(name)
        fields = line.split()
        params = dict(field.split("=") for field in fields if "=" in field)
        width = width_over_length * length_um
        fingers = max(1, round(width / 2.0))
        params.update(w=f"{2.0 * fingers:g}u", l=f"{length_um:g}u", ng=str(fingers))
        head = [field for field in fields if "=" not in field]
        self.replace(name, [" ".join(head + [f"{key}={value}" for key, value in params.items()])])

    def ratio(self, name):
        params = dict(field.split("=") for field in self.device(name)[1].split() if "=" in field)
        return float(params["w"].rstrip("u")) / float(params["l"].rstrip("u"))

    def add(self, file, cell, lines):
        marker = f".ends {cell}\n"
        if marker not in self.files[file]:
            raise SystemExit(f"compensation: no {marker.strip()} in {file}")
        self.files[file] = self.files[file].replace(marker, "".join(x + "\n" for x in lines) + marker)

    def write(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        for file, text in self.files.items():
            (folder / file).write_text(text)


def rppd_length_um(ohms):
    return (ohms - 2.0 * RPPD_HEAD_OHM_UM) / RPPD_SHEET_OHM


def cmim_side_um(farads):
    a, b, c = CMIM_AREA_FF_PER_UM2, 4.0 * CMIM_PERIMETER_FF_PER_UM, -farads * 1e15
    return (-b + (b * b - 4.0 * a * c) ** 0.5) / (2.0 * a)


# edits

def short_pairs(net, length_um, ratio_scale):
    for name in ("XM1", "XM2", "XM8", "XM9"):
        net.rescale(name, length_um, net.ratio(name) * ratio_scale)


def short_mirrors(net, length_n=0.45, length_p=0.4):
    for name in ("XM3", "XM3B", "XM4"):
        net.rescale(name, length_n, net.ratio(name))
    for name in ("XM10", "XM10B", "XM11"):
        net.rescale(name, length_p, net.ratio(name))


# lead compensation moved from the mirror device to the output device: C_C and its triode in
# series from each amplifier output to vout
def output_miller(net, cc_n, cc_p):
    net.replace("XMC1", [])
    net.replace("XCC1", [])
    net.replace("XMC2", [])
    net.replace("XCC2", [])
    side_n, side_p = cmim_side_um(cc_n), cmim_side_um(cc_p)
    net.add("line_driver.spice", "line_driver", [
        f"XCC1 lead_n vout cap_cmim w={side_n:.3f}u l={side_n:.3f}u",
        "XMC1 lead_n vdd gate_n vss sg13_hv_nmos w=20u l=0.45u ng=10",
        f"XCC2 lead_p vout cap_cmim w={side_p:.3f}u l={side_p:.3f}u",
        "XMC2 lead_p vss gate_p vdd sg13_hv_pmos w=20u l=0.4u ng=10",
    ])


def gain_resistors(net, scale_n, scale_p):
    for name, scale in (("XRA1", scale_n), ("XRA2", scale_p)):
        fields = net.device(name)[1].split()
        ohms = (RPPD_SHEET_OHM * float(fields[-1].split("=")[1].rstrip("u")) + 2 * RPPD_HEAD_OHM_UM) * scale
        fields[-1] = f"l={rppd_length_um(ohms):.3f}u"
        net.replace(name, [" ".join(fields)])


# the tail split in two halves with an rppd between the sources of the pair
def degenerated(net, ohm_n, ohm_p):
    for amplifier, pair, tail, ohms in (("error_amp_n.spice", ("XM1", "XM2"), "XM5", ohm_n),
                                        ("error_amp_p.spice", ("XM8", "XM9"), "XM12", ohm_p)):
        for device, source in zip(pair, ("tail_a", "tail_b")):
            fields = net.device(device)[1].split()
            fields[3] = source
            if fields[4] == "tail":
                fields[4] = source
            net.replace(device, [" ".join(fields)])
        fields = net.device(tail)[1].split()
        params = dict(field.split("=") for field in fields[6:])
        half = int(params["ng"]) // 2
        params.update(w=f"{2.0 * half:g}u", ng=str(half))
        tail_lines = []
        for suffix, node in (("A", "tail_a"), ("B", "tail_b")):
            tail_lines.append(" ".join([fields[0] + suffix, node] + fields[2:6]
                                       + [f"{k}={v}" for k, v in params.items()]))
        bulk = "vss"
        tail_lines.append(f"XRD{tail[2:]} tail_a tail_b {bulk} rppd w=1u l={rppd_length_um(ohms):.3f}u")
        net.replace(tail, tail_lines)


# the steps of the study, each an edit list for parse()
VARIANTS = {
    "sized": "",
    "short": "pairs=0.5:0.25,mirrors=0.45:0.4",
    "across_output": "pairs=0.5:0.25,mirrors=0.45:0.4,miller=2:2,rc=1:1",
    "degenerated": "pairs=0.5:0.25,mirrors=0.45:0.4,miller=0.45:0.45,rc=1:1,degen=1500:750",
    "lead": "pairs=0.5:0.25,mirrors=0.45:0.4,miller=0.35:0.35,rc=1500:1500,degen=1500:750",
    "long_pairs": "pairs=1.0:0.25,miller=0.35:0.35,rc=1500:1500,degen=1000:500,ra=2:2",
    "faster": "pairs=0.5:0.25,mirrors=0.7:0.5,miller=0.35:0.35,rc=1500:1500,degen=1000:500,ra=2:2",
}


def parse(spec):
    edits = []
    for item in filter(None, spec.split(",")):
        key, _, value = item.partition("=")
        numbers = [float(x) for x in value.split(":")] if value else []
        if key == "pairs":
            edits.append(lambda n, a=numbers: short_pairs(n, a[0], a[1]))
        elif key == "mirrors":
            edits.append(lambda n, a=numbers: short_mirrors(n, *a))
        elif key == "miller":
            edits.append(lambda n, a=numbers: output_miller(n, a[0] * 1e-12, a[1] * 1e-12))
        elif key == "rc":
            edits.append(lambda n, a=numbers: (n.replace("XMC1", [f"RC1 lead_n gate_n {a[0]}"]), n.replace("XMC2", [f"RC2 lead_p gate_p {a[1]}"])))
        elif key == "ra":
            edits.append(lambda n, a=numbers: gain_resistors(n, a[0], a[1]))
        elif key == "degen":
            edits.append(lambda n, a=numbers: degenerated(n, a[0], a[1]))
        else:
            raise SystemExit(f"compensation: unknown edit {key}")
    return edits


def deck(bench, corner, netlist_folder):
    mos, res, cap, temp, vdd = CORNERS[corner]
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    return "\n".join([
        f"* {bench} at {corner}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd} rload=50 cload=15p",
        f".include {netlist_folder.resolve() / 'line_driver.spice'}",
        body,
    ])


def run(job):
    variant, bench, corner, netlist_folder, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder)
    (folder / "run.sp").write_text(deck(bench, corner, netlist_folder))
    label = f"compensation: {variant} {bench} {corner}"
    try:
        printed, code = run_ngspice(folder, timeout=900)
        figures = read_figures(printed, code, folder)
        if bench in LOOP_PEAK_V:
            points = [(ibias, point) for ibias, point, _ in loop_points(bench, printed, figures, folder)]
            expected = [(ibias, point) for point in POINTS for ibias in IBIAS_UA]
        else:
            points = [(ibias, "") for ibias in re.findall(r"^point: ibias (\S+) uA$", printed, re.M)]
            expected = [(ibias, "") for ibias in IBIAS_UA]
    except RunFailed as error:
        raise SystemExit(f"{label}: {error}") from None
    if points != expected:
        ran = ", ".join(f"{ibias} uA {point}".strip() for ibias, point in points) or "no point"
        raise SystemExit(f"{label} ran {ran}, not the {len(expected)} points of {bench}, see {folder}")
    wanted = {"ac": ("f3db_mhz", "peak_db"), "dc": ("swing_point_vpp", "swing_point_vpp")}.get(
        bench, ("pm_deg", "ugf_mhz"))
    if any(len(figures.get(n, [])) != len(points) for n in wanted):
        raise SystemExit(f"{label} did not run whole, see {folder}")
    rows = []
    for index, (ibias, point) in enumerate(points):
        rows.append((bench, corner, float(ibias), point, *(figures[n][index] for n in wanted)))
    return variant, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--revision", default=BASE_REVISION)
    parser.add_argument("--out", default=str(ROOT / "build/studies/compensation"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    args = parser.parse_args()

    jobs = []
    for variant in args.variants:
        net = Netlist(args.revision)
        for edit in parse(VARIANTS.get(variant, variant)):
            edit(net)
        folder = Path(args.out) / re.sub(r"[^A-Za-z0-9_]", "_", variant)
        net.write(folder / "netlist")
        for bench in BENCHES:
            for corner in CORNERS:
                jobs.append((variant, bench, corner, folder / "netlist", folder / f"{bench}_{corner}"))

    results = {variant: [] for variant in args.variants}
    for variant, rows in run_each(run, jobs, args.jobs):
        results[variant].extend(rows)

    print(f"{'variant':44s} {'pm_loop_n':>26s} {'pm_loop_p':>26s} {'f3db least':>22s} "
          f"{'peak greatest':>14s} {'ugf input':>14s} {'ugf output':>14s} {'swing least':>12s}")
    for variant, rows in results.items():
        def worst(bench):
            bench_rows = [r for r in rows if r[0] == bench]
            pm, corner, ibias, point, ugf = min((r[4], r[1], r[2], r[3], r[5]) for r in bench_rows)
            return f"{pm:6.1f} ({corner} {ibias:g} {point}, {ugf:4.0f})"
        ac = [r for r in rows if r[0] == "ac"]
        f3db, corner, ibias = min((r[4], r[1], r[2]) for r in ac)
        peak = max(r[5] for r in ac)
        at_input = [r[5] for r in rows if r[0].startswith("loop") and r[3] == "input"]
        at_output = [r[5] for r in rows if r[0].startswith("loop") and r[3] == "output"]
        swing = min((r[4], r[1]) for r in rows if r[0] == "dc")
        least = f"{f3db:.1f} ({corner} {ibias:g})"
        print(f"{variant:44s} {worst('loop_n'):>26s} {worst('loop_p'):>26s} {least:>22s} {peak:14.1f} "
              f"{min(at_input):6.0f}-{max(at_input):<7.0f} {min(at_output):6.0f}-{max(at_output):<7.0f} "
              f"{swing[0]:6.3f} ({swing[1]})")


if __name__ == "__main__":
    sys.exit(main())
