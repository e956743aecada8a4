#!/usr/bin/env python3

import argparse
import math
import statistics
from pathlib import Path

from fingers import FingerError, devices
from tt_iq import CORNERS, ROOT, RunFailed, run_each, run_iq

# seeds apart from those of the tables (1001), mc_iq.py (2001) and sign-off
FIRST_SEED = 4001
IBIAS_POINTS_UA = (5.6, 7.5, 9.4)
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT_PREFIX = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}
MECHANISMS = ("delvto", "factuo", "dw", "dl")

# device groups, by file and device, in the order of the budget's pairs; every finger of a
# device is an instance of its own (XM1_1, XM1_2 and on) and draws its own mismatch
GROUPS = {
    "en_pair": ("error_amp_n.spice", ("XM1", "XM2")),
    "en_mirror": ("error_amp_n.spice", ("XM3", "XM4")),
    "en_balance": ("error_amp_n.spice", ("XM3B",)),
    "en_source": ("error_amp_n.spice", ("XM5A", "XM5B", "XM6", "XM6C")),
    "en_control": ("iq_control.spice", ("XM7", "XMD1")),
    "en_lead": ("error_amp_n.spice", ("XMC1", "XMC1P")),
    "ep_pair": ("error_amp_p.spice", ("XM8", "XM9")),
    "ep_mirror": ("error_amp_p.spice", ("XM10", "XM11")),
    "ep_balance": ("error_amp_p.spice", ("XM10B",)),
    "ep_source": ("error_amp_p.spice", ("XM12A", "XM12B", "XM13", "XM13C")),
    "ep_control": ("iq_control.spice", ("XM14", "XMD2")),
    "ep_lead": ("error_amp_p.spice", ("XMC2",)),
    "output": ("output_pair.spice", ("XMN", "XMP")),
    "bias": ("bias_network.spice", ("XMB1", "XMB2", "XMB3", "XMB4")),
}


class StudyError(Exception):
    pass


def is_mos(fields):
    return len(fields) > 5 and fields[0].upper().startswith("X") and fields[5] in MOS_MODELS


# the device of every MOS instance in one file
def device_of(file, lines):
    mos = [line.split() for line in lines if is_mos(line.split())]
    try:
        found = devices([(fields[0], tuple(fields[1:])) for fields in mos])
    except FingerError as error:
        raise StudyError(f"{file}: {error}") from None
    return {instance: device.upper() for device, instances in found.items() for instance in instances}


# a netlist whose MOS devices outside `keep` ({file: device names}) draw no mismatch
def quiet_netlist(files, keep):
    found = {(file, name.upper()) for file, names in keep.items() for name in names}
    seen = set()
    result = {}
    for file, text in files.items():
        lines = text.splitlines()
        device = device_of(file, lines)
        quieted = []
        for line in lines:
            fields = line.split()
            if is_mos(fields):
                if any(field.startswith("mm_ok=") for field in fields):
                    raise StudyError(f"{file}: {fields[0]} already sets mm_ok")
                if (file, device[fields[0]]) in found:
                    seen.add((file, device[fields[0]]))
                else:
                    line += " mm_ok=0"
            quieted.append(line)
        result[file] = "\n".join(quieted) + "\n"
    missing = sorted(found - seen)
    if missing:
        raise StudyError(f"no MOS device {missing} in the netlist")
    return result


# the driver with an offset source in series with one feedback gate
def offset_netlist(files, port, offset_v):
    text = files.get("line_driver.spice", "")
    lines = []
    placed = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["Xen" if port == "fb_n" else "Xep"]:
            if fields[4] != port:
                raise StudyError(f"{fields[0]} has {fields[4]} where {port} was expected")
            fields[4] = f"{port}_offset"
            lines.append(" ".join(fields))
            lines.append(f"Voffset {port}_offset {port} dc {offset_v:.6g}")
            placed = True
        else:
            lines.append(line)
    if not placed:
        raise StudyError(f"no amplifier instance on {port} in line_driver.spice")
    return dict(files, **{"line_driver.spice": "\n".join(lines) + "\n"})


# the kit's per-instance draws other than `mechanism` set to zero
def mechanism_lines(mechanism):
    if mechanism not in MECHANISMS:
        raise StudyError(f"no mismatch mechanism {mechanism}")
    return [f".param {KIT_PREFIX[model]}_{other}_mm=0"
            for model in MOS_MODELS for other in MECHANISMS if other != mechanism]


def point_current(figures, ibias_ua, folder):
    points = figures.get("iq_point_ma", [])
    if len(points) != len(IBIAS_POINTS_UA) or not all(math.isfinite(v) for v in points):
        raise StudyError(f"{folder}: iq_point_ma is {points}, three finite values expected")
    return points[IBIAS_POINTS_UA.index(ibias_ua)]


def spread(values):
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        raise StudyError(f"a spread needs two or more finite values, got {values[:4]}")
    return statistics.mean(values), statistics.stdev(values)


# the part of a total variance that the listed shares leave out, as a sigma
def unexplained_sigma(total, shares):
    rest = total ** 2 - sum(share ** 2 for share in shares)
    return math.copysign(math.sqrt(abs(rest)), rest)


def write_netlist(files, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for file, text in files.items():
        (folder / file).write_text(text)


def read_netlist(folder):
    files = {path.name: path.read_text() for path in sorted(Path(folder).glob("*.spice"))}
    if "line_driver.spice" not in files:
        raise StudyError(f"{folder} holds no line_driver.spice")
    return files


def run_point(job):
    folder, netlist, title, corner, mos, extra, ibias_ua = job
    figures = run_iq(folder, netlist, title, mos=mos, extra=extra, corner=corner,
                     counts={"iq_point_ma": len(IBIAS_POINTS_UA), "iq_ma": 1})
    return point_current(figures, ibias_ua, folder)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/mismatch_shares"))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--seeds", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--ibias", type=float, default=9.4, choices=IBIAS_POINTS_UA)
    parser.add_argument("--offset-mv", type=float, default=1.0)
    args = parser.parse_args(argv)
    if args.seeds < 2:
        parser.error("--seeds must be at least 2 for a sample sigma")
    mos, _, _, temp, vdd = CORNERS[args.corner]

    files = read_netlist(args.netlist)
    out = Path(args.out)
    everything = {}
    for file, names in GROUPS.values():
        everything.setdefault(file, ())
        everything[file] += names

    # studies: every device and mechanism, one mechanism, one group
    studies = [("all", everything, [])]
    studies += [(f"mechanism {m}", everything, mechanism_lines(m)) for m in MECHANISMS]
    studies += [(f"group {g}", {file: names}, []) for g, (file, names) in GROUPS.items()]

    jobs = []
    for name, keep, extra in studies:
        netlist_folder = out / name.replace(" ", "_") / "netlist"
        write_netlist(quiet_netlist(files, keep), netlist_folder)
        for index in range(args.seeds):
            seed = FIRST_SEED + index
            jobs.append((name, (out / name.replace(" ", "_") / f"seed_{seed}", netlist_folder,
                                f"iq at {args.corner}, {name}, seed {seed}", args.corner,
                                f"{mos}_mismatch",
                                [*extra, f".option seed={seed}"], args.ibias)))

    # slope of the current against an input offset of each amplifier
    offset_v = args.offset_mv * 1e-3
    for port in ("fb_n", "fb_p"):
        for sign in (1, -1):
            name = f"offset {port} {sign * args.offset_mv:+g} mV"
            folder = out / f"offset_{port}_{'up' if sign > 0 else 'down'}"
            write_netlist(offset_netlist(files, port, sign * offset_v), folder / "netlist")
            jobs.append((name, (folder / "run", folder / "netlist", f"iq at {args.corner}, {name}",
                                args.corner, mos, [], args.ibias)))

    currents = run_each(run_point, [job for _, job in jobs], args.jobs)
    by_name = {}
    for (name, _), current in zip(jobs, currents):
        by_name.setdefault(name, []).append(current)

    slopes = {}
    for port in ("fb_n", "fb_p"):
        up = by_name[f"offset {port} {args.offset_mv:+g} mV"][0]
        down = by_name[f"offset {port} {-args.offset_mv:+g} mV"][0]
        slopes[port] = (up - down) / (2.0 * args.offset_mv)
    slope = (abs(slopes["fb_n"]) + abs(slopes["fb_p"])) / 2.0
    if slope == 0:
        raise StudyError("the current does not move with an offset at either feedback gate")

    print(f"{args.corner}, {temp} C, {vdd:g} V, ibias {args.ibias:g} uA, {args.seeds} seeds "
          f"from {FIRST_SEED}")
    print(f"slope of iq against an offset: fb_n {slopes['fb_n']:+.4f} mA/mV, "
          f"fb_p {slopes['fb_p']:+.4f} mA/mV")
    print(f"{'study':>20s} {'mean mA':>9s} {'sigma mA':>9s} {'input mV':>9s}")
    sigmas = {}
    for name, _, _ in studies:
        mean, sigma = spread(by_name[name])
        sigmas[name] = sigma
        print(f"{name:>20s} {mean:9.4f} {sigma:9.4f} {sigma / slope:9.4f}")
    total = sigmas["all"]
    print(f"{'groups left out':>20s} {'':9s} "
          f"{unexplained_sigma(total, [sigmas[f'group {g}'] for g in GROUPS]):9.4f}")
    print(f"{'mechanisms left out':>20s} {'':9s} "
          f"{unexplained_sigma(total, [sigmas[f'mechanism {m}'] for m in MECHANISMS]):9.4f}")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, RunFailed) as error:
        raise SystemExit(f"mismatch_shares: {error}")
