#!/usr/bin/env python3

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

from tt_iq import CROSSINGS, LOOP_PEAK_V, ROOT, RunFailed, loop_points, run_bench, run_each

CORNERS = {name: CROSSINGS[name] for name in ("ss_bcs", "ff_wcs", "ss_cold")}
BENCHES = ("loop_n", "loop_p", "ac")

# in the order of the decks' foreach, the point outside and ibias inside
IBIAS_UA = ("5.6", "7.5", "9.4")
LOOPS = ("loop_n", "loop_p")
POINTS = ("input", "output")

LOOP_FIGURES = ("pm_deg", "ugf_mhz", "p2_mhz")
AC_FIGURES = ("f3db_mhz", "peak_db")
COUNTS = {
    **{bench: {name: len(POINTS) * len(IBIAS_UA) for name in LOOP_FIGURES} for bench in LOOPS},
    "ac": {name: len(IBIAS_UA) for name in AC_FIGURES},
}

AC_POINT = re.compile(r"^point: ibias (\S+) uA$", re.M)

LIMITS = ROOT / "signoff/line_driver.limits.toml"
PM_LIMIT_DEG = 60.0
BW_LIMIT_MHZ = 100.0


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# the limits of the specification, and why the built-in ones stand in when the file cannot
# be read (None when it was read)
def spec_limits(path):
    try:
        with open(path, "rb") as file:
            rows = {row.get("name"): row for row in tomllib.load(file).get("spec", [])}
        # one limit serves both loops, so the stricter row is taken
        pm = max(float(rows[name]["min"]) for name in ("pm_loop_n", "pm_loop_p"))
        bw = float(rows["bw_3db"]["min"])
    except (OSError, tomllib.TOMLDecodeError, AttributeError, KeyError, TypeError, ValueError) as error:
        return PM_LIMIT_DEG, BW_LIMIT_MHZ, f"{shown(path)} could not be read ({type(error).__name__}: {error})"
    return pm, bw, None


# the input point holds vin at the loop's peak, the output point holds vout there
def point_label(bench, point):
    peak = LOOP_PEAK_V[bench]
    node = "vin" if point == "input" else "vout"
    return f"{node} = vmid {'+' if peak > 0 else '-'} {abs(peak):g} V"


# one row a point: corner, bench, point, ibias, pm, ugf, p2, vin - vmid
def loop_rows(corner, bench, printed, figures, folder):
    points = loop_points(bench, printed, figures, folder)
    expected = [(ibias, point) for point in POINTS for ibias in IBIAS_UA]
    if [(ibias, point) for ibias, point, _ in points] != expected:
        ran = ", ".join(f"{ibias} uA at {point}" for ibias, point, _ in points) or "none"
        raise RunFailed(f"ngspice in {folder} ran {ran}, not the {len(expected)} points of {bench}")
    return [(corner, bench, point_label(bench, point), ibias,
             *(figures[name][index] for name in LOOP_FIGURES), shift)
            for index, (ibias, point, shift) in enumerate(points)]


# one row an ibias: corner, ibias, f3db, peak
def ac_rows(corner, printed, figures, folder):
    points = AC_POINT.findall(printed)
    if tuple(points) != IBIAS_UA:
        raise RunFailed(f"ngspice in {folder} ran ibias {', '.join(points) or 'none'}, "
                        f"not {', '.join(IBIAS_UA)} uA")
    return [(corner, ibias, *(figures[name][index] for name in AC_FIGURES))
            for index, ibias in enumerate(points)]


def run(job):
    corner, bench, folder, netlist = job
    try:
        figures = run_bench(folder, f"{bench}.sp", netlist, f"{bench} at {corner}", CORNERS[corner],
                            counts=COUNTS[bench])
        printed = (folder / "run.log").read_text()
        if bench == "ac":
            return ac_rows(corner, printed, figures, folder)
        return loop_rows(corner, bench, printed, figures, folder)
    except RunFailed as error:
        raise RunFailed(f"{corner} {bench}: {error}") from None


# the row holding the least value of a column; the first one on a tie
def least(rows, column):
    return min(rows, key=lambda row: row[column])


def corner_table(corner, loops, closed, pm_limit, bw_limit):
    mos, res, cap, temp, vdd = CORNERS[corner]
    lines = [f"{corner}: {mos}, {res}, {cap}, {temp} C, {vdd:g} V",
             f"{'bench':<8s} {'point':<19s} {'ibias uA':>8s} {'pm deg':>9s} {'ugf MHz':>9s} {'p2 MHz':>9s} "
             f"{'vin-vmid V':>10s}"]
    for _, bench, point, ibias, pm, ugf, p2, shift in loops:
        mark = f"  pm below {pm_limit:g} deg" if pm < pm_limit else ""
        lines.append(f"{bench:<8s} {point:<19s} {ibias:>8s} {pm:9.3f} {ugf:9.3f} {p2:9.3f} "
                     f"{shift:+10.4f}{mark}")

    lines.append(f"{'bench':<8s} {'point':<19s} {'ibias uA':>8s} {'f3db MHz':>9s} {'peak dB':>9s}")
    for _, ibias, f3db, peak in closed:
        mark = f"  f3db below {bw_limit:g} MHz" if f3db < bw_limit else ""
        lines.append(f"{'ac':<8s} {'vin = vmid':<19s} {ibias:>8s} {f3db:9.3f} {peak:9.3f}{mark}")
    return lines


def verdict(loops, closed, pm_limit, bw_limit):
    parts = []
    for bench in LOOPS:
        row = least([row for row in loops if row[1] == bench], 4)
        parts.append(f"least {bench} pm {row[4]:.3f} deg at {row[0]}, {row[2]}, {row[3]} uA")
    row = least(closed, 2)
    parts.append(f"least f3db {row[2]:.3f} MHz at {row[0]}, {row[1]} uA")

    below = sum(row[4] < pm_limit for row in loops) + sum(row[2] < bw_limit for row in closed)
    total = len(loops) + len(closed)
    parts.append(f"{below} of {total} figures below the {pm_limit:g} deg and {bw_limit:g} MHz limits")
    return ", ".join(parts)


# results holds the rows of each (corner, bench) job
def table(results, pm_limit, bw_limit):
    lines = []
    for corner in CORNERS:
        loops = [row for bench in LOOPS for row in results[corner, bench]]
        lines += corner_table(corner, loops, results[corner, "ac"], pm_limit, bw_limit) + [""]

    loops = [row for (_, bench), rows in results.items() if bench != "ac" for row in rows]
    closed = [row for (_, bench), rows in results.items() if bench == "ac" for row in rows]
    lines.append(verdict(loops, closed, pm_limit, bw_limit))
    return "\n".join(lines)


def main(argv=None):
    pm_default, bw_default, problem = spec_limits(LIMITS)
    if problem:
        pm_source = bw_source = f"built in, as {problem}"
    else:
        pm_source = f"taken from the pm_loop_n and pm_loop_p rows of {shown(LIMITS)}"
        bw_source = f"taken from the bw_3db row of {shown(LIMITS)}"

    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/crossings"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--pm-limit", type=float, metavar="DEG",
                        help=f"least phase margin of either loop in degrees (default {pm_default:g}, "
                        + pm_source.replace("%", "%%") + ")")
    parser.add_argument("--bw-limit", type=float, metavar="MHZ",
                        help=f"least closed-loop bandwidth in MHz (default {bw_default:g}, "
                        + bw_source.replace("%", "%%") + ")")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    netlist = Path(args.netlist)
    if not (netlist / "line_driver.spice").is_file():
        sys.exit(f"crossings: {netlist / 'line_driver.spice'} does not exist")

    # the built-in limits are named on stderr, so a spec that moved on is not judged quietly
    if problem and (args.pm_limit is None or args.bw_limit is None):
        print(f"crossings: limits built in, as {problem}", file=sys.stderr)
    pm_limit = pm_default if args.pm_limit is None else args.pm_limit
    bw_limit = bw_default if args.bw_limit is None else args.bw_limit

    # a summary left from an earlier run must not outlive a failed one
    out = Path(args.out)
    summary = out / "summary.txt"
    summary.unlink(missing_ok=True)

    jobs = [(corner, bench, out / f"{corner}_{bench}", netlist) for corner in CORNERS for bench in BENCHES]
    try:
        rows = run_each(run, jobs, args.jobs)
    except RunFailed as error:
        sys.exit(f"crossings: {error}")

    # a limit is reported, not enforced, so a miss stays on the pending list
    text = table({(corner, bench): result for (corner, bench, _, _), result in zip(jobs, rows)},
                 pm_limit, bw_limit)
    summary.write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
