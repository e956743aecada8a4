#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

from tt_iq import CORNERS as SPEC_CORNERS, CROSSINGS, ROOT, RunFailed, run_bench, run_each

CORNERS = {**SPEC_CORNERS, **CROSSINGS}

# in the order of the deck's foreach
IBIAS_UA = ("5.6", "7.5", "9.4")

POINT_FIGURES = ("supply_vss_ma", "supply_vdd_ma", "supply_falling_ma", "supply_rising_ma",
                 "crowbar_falling_ma", "crowbar_rising_ma")
COUNTS = {**{name: len(IBIAS_UA) for name in POINT_FIGURES}, "rail_supply_ma": 1, "rail_crowbar_ma": 1}

# the deck prints its rail figures to six digits
RAIL_TOLERANCE = 1e-4


# one row an ibias point: corner, ibias, supply at vss and at vdd, greatest supply and crowbar
def corner_rows(corner, printed, figures, folder):
    points = re.findall(r"^point: ibias (\S+) uA$", printed, re.M)
    if tuple(points) != IBIAS_UA:
        raise RunFailed(f"ngspice in {folder} ran ibias {', '.join(points) or 'none'}, "
                        f"not {', '.join(IBIAS_UA)} uA")
    rows = []
    for index, ibias in enumerate(IBIAS_UA):
        value = {name: figures[name][index] for name in POINT_FIGURES}
        rows.append((corner, ibias, value["supply_vss_ma"], value["supply_vdd_ma"],
                     max(value["supply_falling_ma"], value["supply_rising_ma"]),
                     max(value["crowbar_falling_ma"], value["crowbar_rising_ma"])))

    for name, column in (("rail_supply_ma", 4), ("rail_crowbar_ma", 5)):
        rail = figures[name][0]
        reached = max(row[column] for row in rows)
        if abs(rail - reached) > RAIL_TOLERANCE * max(abs(reached), 1.0):
            raise RunFailed(f"ngspice in {folder} printed {name} = {rail}, "
                            f"but its points reach {reached}")
    return rows


def run(job):
    corner, folder, netlist = job
    try:
        figures = run_bench(folder, "rails.sp", netlist, f"rails at {corner}", CORNERS[corner],
                            counts=COUNTS)
        return corner_rows(corner, (folder / "run.log").read_text(), figures, folder)
    except RunFailed as error:
        raise RunFailed(f"{corner}: {error}") from None


# the row holding the greatest value of a column; the first one on a tie
def greatest(rows, column):
    return max(rows, key=lambda row: row[column])


def table(rows, limit_ma):
    lines = [f"{'corner':<11s} {'ibias uA':>8s} {'vss mA':>8s} {'vdd mA':>8s} "
             f"{'supply mA':>9s} {'crowbar mA':>10s}"]
    for corner, ibias, at_vss, at_vdd, supply, crowbar in rows:
        lines.append(f"{corner:<11s} {ibias:>8s} {at_vss:8.3f} {at_vdd:8.3f} {supply:9.3f} {crowbar:10.3f}")

    supply_row = greatest(rows, 4)
    crowbar_row = greatest(rows, 5)
    verdict = "within" if crowbar_row[5] <= limit_ma else "over"
    lines.append(f"greatest supply {supply_row[4]:.3f} mA at {supply_row[0]}, {supply_row[1]} uA, "
                 f"greatest crowbar {crowbar_row[5]:.3f} mA at {crowbar_row[0]}, {crowbar_row[1]} uA, "
                 f"{verdict} the {limit_ma:g} mA limit")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/rails"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--limit-ma", type=float, default=15.0)
    args = parser.parse_args(argv)

    netlist = Path(args.netlist)
    if not (netlist / "line_driver.spice").is_file():
        sys.exit(f"rails: {netlist / 'line_driver.spice'} does not exist")
    jobs = [(corner, Path(args.out) / corner, netlist) for corner in CORNERS]
    try:
        results = run_each(run, jobs, args.jobs)
    except RunFailed as error:
        sys.exit(f"rails: {error}")

    # the limit is reported, not enforced, so a missed limit stays on the pending list
    print(table([row for rows in results for row in rows], args.limit_ma))


if __name__ == "__main__":
    main()
