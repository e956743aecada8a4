#!/usr/bin/env python3

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

from mc_iq import FORMS, FormError, netlist_form, read_summary
from tt_iq import ROOT, finite

# rows of the Monte Carlo report, each read from sign-off's values.csv
ROWS = (("iq_mc", "iq_ma", "mA"), ("thd_mc", "thd_db", "dB"))
COLUMNS = ("row", "where", "value", "unit", "netlist")
BUDGET_TOLERANCE = 0.30
# the sizer carries mismatch at tt only
BUDGET_CORNER = "tt"
# the spread's offset sigma in each form of the netlist
OFFSET_KEYS = {FORMS[0]: "sigma_offset_mv", FORMS[1]: "sigma_offset_finger_mv"}


class ReportError(Exception):
    pass


# the values of each report row at one corner on one netlist; the corner is the first word
# of the where column, as in "tt cload=15p rload=50"
def read_values(path, corner, netlist):
    try:
        with open(path, newline="") as handle:
            return select(csv.reader(handle, strict=True), path, corner, netlist)
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise ReportError(f"{path} is not a readable csv: {error}") from None


def select(reader, path, corner, netlist):
    header = [name.strip() for name in next(reader, [])]
    if not header:
        raise ReportError(f"{path} is empty")
    for column in COLUMNS:
        if column not in header:
            raise ReportError(f"{path} has no column {column}")

    units = {row: unit for row, _, unit in ROWS}
    values = {row: [] for row in units}
    for fields in reader:
        place = f"{path} line {reader.line_num}"
        if not any(field.strip() for field in fields):
            continue
        if len(fields) != len(header):
            raise ReportError(f"{place}: {len(fields)} fields, the header has {len(header)}")
        record = {name: field.strip() for name, field in zip(header, fields)}
        row = record["row"]
        if row not in values:
            continue

        words = re.split(r"[\s,]+", record["where"])
        if not words[0]:
            raise ReportError(f"{place}: no corner in the where column")
        if not record["netlist"]:
            raise ReportError(f"{place}: the netlist column is empty")
        if words[0] != corner or record["netlist"] != netlist:
            continue

        if record["unit"] != units[row]:
            raise ReportError(f"{place}: {row} is in '{record['unit']}', not {units[row]}")
        value = finite(record["value"])
        if value is None:
            raise ReportError(f"{place}: {row} = '{record['value']}' is not a finite number")
        values[row].append(value)

    for row, found in values.items():
        if len(found) < 2:
            raise ReportError(f"a sample sigma needs two values of {row} at {corner} on the "
                              f"{netlist} netlist, and {path} holds {len(found)}")
    return values


# the widest spread of the quiescent current that the sizer's budget predicts at one corner, in
# each form of the netlist, as (sigma, ibias) by form
def budget_sigma(path, corner):
    try:
        with open(path) as handle:
            spreads = json.load(handle)["sizing"]["evaluation"]["spreads"]
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path} holds no sizing.evaluation.spreads: {error}") from None
    widest = {}
    for spread in spreads:
        try:
            if spread["corner"] != corner:
                continue
            ibias = float(spread["ibias_ua"])
            slope = float(spread["slope_ma_per_mv"])
            sigmas = {form: slope * float(spread[key]) for form, key in OFFSET_KEYS.items()}
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{path}: a spread lacks a figure: {error}") from None
        for form, sigma in sigmas.items():
            if not (math.isfinite(sigma) and sigma > 0):
                raise ReportError(f"{path}: the spread at {corner}, {ibias:g} uA has a sigma of "
                                  f"{sigma} with {form}")
            if form not in widest or sigma > widest[form][0]:
                widest[form] = (sigma, ibias)
    if not widest:
        raise ReportError(f"{path} has no spread at {corner}")
    return widest


# the budget's sigma of iq in the sampled form beside the sampled one, and whether it lies within
# 30 % of it, then the per-device figure that sets the current window
def budget_line(budget, values, form):
    sigma, ibias = budget[form]
    sampled = statistics.stdev(values["iq_mc"])
    ratio = sigma / sampled
    verdict = "within" if abs(ratio - 1.0) <= BUDGET_TOLERANCE else "outside"
    line = (f"Mismatch budget of argyle-sizer size with {form}, as sampled: sigma of iq "
            f"{sigma:.3f} mA at {ibias:g} uA, {ratio:.2f} of the sampled {sampled:.3f} mA, "
            f"{verdict} 30 %.")
    if form != FORMS[0]:
        window, window_ibias = budget[FORMS[0]]
        line += (f" With {FORMS[0]}, the form that sets the current window, it is {window:.3f} mA "
                 f"at {window_ibias:g} uA.")
    return line


def table(values):
    lines = [
        "======== ======== ======== ======== ======== ======== ====",
        "     Row  Samples     Mean    Sigma    Least Greatest Unit",
        "======== ======== ======== ======== ======== ======== ====",
    ]
    for row, _, unit in ROWS:
        found = values[row]
        lines.append(f"{row:>8s} {len(found):8d} {statistics.mean(found):8.3f} "
                     f"{statistics.stdev(found):8.3f} {min(found):8.3f} {max(found):8.3f} {unit:>4s}")
    lines.append("======== ======== ======== ======== ======== ======== ====")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default="schematic")
    parser.add_argument("--netlist-folder", default=str(ROOT / "build/netlist/line_driver"),
                        help="the folder of the netlist that sign-off sampled, for its form")
    parser.add_argument("--independent", required=True, help="the line that mc_iq.py printed")
    parser.add_argument("--sizing", required=True, help="sizing.json of argyle-sizer size")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        values = read_values(args.values, args.corner, args.netlist)
        budget = budget_sigma(args.sizing, args.corner) if args.corner == BUDGET_CORNER else None
    except ReportError as error:
        sys.exit(f"mc_report: {error}")
    try:
        form = netlist_form(Path(args.netlist_folder))
    except FormError as error:
        sys.exit(f"mc_report: --netlist-folder: {error}")
    try:
        independent = read_summary(args.independent)
    except ValueError as error:
        sys.exit(f"mc_report: --independent: {error}")
    if independent["corner"] != args.corner:
        sys.exit(f"mc_report: --independent ran at {independent['corner']}, the report is at "
                 f"{args.corner}")
    if independent["form"] != form:
        sys.exit(f"mc_report: --independent ran with {independent['form']}, and "
                 f"{args.netlist_folder} has {form}")

    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip() or "unknown"
    lines = [
        ".. written by studies/mc_report.py from the values of make mc",
        "",
        f"Mismatch samples at {args.corner} on the {args.netlist} netlist, with {form}:",
        "",
        *table(values),
        "",
        f"Independent run of studies/mc_iq.py: {args.independent.strip()}",
        "",
        budget_line(budget, values, form) if budget else
        f"The mismatch budget of argyle-sizer size is made at {BUDGET_CORNER} only, so none is "
        f"set beside these samples.",
        "",
        f"Made at revision {revision}.",
    ]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
