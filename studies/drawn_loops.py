#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

from tt_iq import ROOT, RunFailed, is_error, run_each

CELLS = ("output_pair", "bias_network", "iq_control", "error_amp_p", "error_amp_n")
TOP = "line_driver"
TOP_PORTS = "vdd vss vin vout fb_n fb_p vmid ibias"
LIMITS = "signoff/line_driver.limits.toml"
BENCHES = ("loop_p", "loop_n")
CORNERS = ("ff",)

SCHEMATIC = Path("build/netlist/line_driver")
EXTRACTED = Path("build/extracted")
OUT = Path("build/drawn")

# a hung signoff fails the study
TIMEOUT_S = 1800

# what signoff sim prints for each run and for each row
SUMMARY = re.compile(r"^(\w[\w-]*) (\S+)(?: [^:]*)?: (.*)$")
VALUES = re.compile(r"\w+=[-+.\w]+(?:, \w+=[-+.\w]+)*(?: and \d+ more)?")
ROW = re.compile(r"^row (\S+), (met|missed|measured)(?: on the schematic)?: ")

# a printed figure, as signoff reads it, and the deck's echo of its point
FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
POINT = re.compile(r"^point: (.*\S)\s*$")

Entry = namedtuple("Entry", "kind name value point")
Run = namedtuple("Run", "form bench corner entries rows least seconds command")


class StudyError(Exception):
    pass


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# netlist text with continuation lines joined and comments dropped
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


# the ports of the one .subckt of this name, in order and in lower case; None when the text
# defines none
def subckt_ports(text, cell, where):
    found = []
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            found.append(ports)
    if len(found) > 1:
        raise StudyError(f"{where} defines .subckt {cell} {len(found)} times")
    return found[0] if found else None


def file_ports(path, cell):
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise StudyError(f"{shown(path)} does not exist") from None
    except OSError as error:
        raise StudyError(f"cannot read {shown(path)}: {error.strerror}") from None
    ports = subckt_ports(text, cell, shown(path))
    if ports is None:
        raise StudyError(f"{shown(path)} defines no .subckt {cell}")
    return ports


# every cell's extraction against its schematic; all problems are reported together
def check_extracted(schematic, extracted, cells=CELLS):
    problems = []
    for cell in cells:
        try:
            wanted = file_ports(Path(schematic) / f"{cell}.spice", cell)
            found = file_ports(Path(extracted) / f"{cell}.spice", cell)
        except StudyError as error:
            problems.append(str(error))
            continue
        if found != wanted:
            problems.append(f"{shown(Path(extracted) / f'{cell}.spice')} has the ports of {cell} as "
                            f"'{' '.join(found)}', the schematic as '{' '.join(wanted)}'")
    if problems:
        raise StudyError("the extracted cells do not stand in for the schematic:\n  " + "\n  ".join(problems))


# the built top with each cell's include pointing at its extraction
def drawn_top(text, extracted, cells=CELLS):
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise StudyError("the built top level has no title line")
    pointed = {cell: 0 for cell in cells}
    body = []
    for line in lines[1:]:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
        if not match:
            body.append(line)
            continue
        name = Path(match.group(1)).name
        cell = name[:-len(".spice")] if name.endswith(".spice") else None
        if cell not in pointed:
            raise StudyError(f"the built top level includes {match.group(1)}, which is none of the drawn cells")
        pointed[cell] += 1
        body.append(f".include {extracted}/{cell}.spice")
    if ports := subckt_ports(text, TOP, "the built top level"):
        if ports != TOP_PORTS.split():
            raise StudyError(f"the built top level has the ports '{' '.join(ports)}', not '{TOP_PORTS}'")
    else:
        raise StudyError(f"the built top level defines no .subckt {TOP}")
    wrong = [f"{cell} {count} times" for cell, count in pointed.items() if count != 1]
    if wrong:
        raise StudyError(f"the built top level includes {', '.join(wrong)}, not once each")
    title = (f"* {TOP} with its drawn cells: generated by studies/drawn_loops.py from "
             f"{SCHEMATIC}/{TOP}.spice and the extractions in {EXTRACTED}, do not edit")
    return "\n".join([title, *body]) + "\n"


# line_driver alone: signoff takes the subcircuits below a cell from its own files first, so the
# five cells listed as well leave the simulated netlist as it is
def config_text(netlist, benches):
    lines = [f"# generated by studies/drawn_loops.py, do not edit",
             f'include = "{LIMITS}"',
             "",
             "[[cell]]",
             f'name = "{TOP}"',
             'layout = ""',
             f'schematic = "{netlist}"',
             f'ports = "{TOP_PORTS}"']
    for bench in benches:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"']
    return "\n".join(lines) + "\n"


# one signoff command from the project's root; a time-out or a command that does not start raises
# `failure` with `what` in front
def call(command, what, failure):
    try:
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise failure(f"{what} did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise failure(f"{what} did not start: {error}") from None


def extract(cells=CELLS):
    command = ["signoff", "extract", "signoff/line_driver.toml", "-j", "3", *cells]
    result = call(command, "signoff extract", StudyError)
    printed = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        failed = [line for line in printed.splitlines() if line.startswith("FAIL")]
        raise StudyError(f"signoff extract exited with {result.returncode}:\n  "
                         + "\n  ".join(failed or printed.splitlines()[-3:] or ["no output"]))
    return printed


# the point lines and figures of one run log in printed order; a figure is tied to the last
# point line above it
def read_log(text, where):
    entries, point = [], None
    for line in text.splitlines():
        if is_error(line):
            raise RunFailed(f"{where}: {line.strip()}")
        if match := POINT.match(line):
            point = match.group(1)
            entries.append(Entry("point", None, None, point))
        elif (match := FIGURE.match(line)) and match.group(3).strip() != "bytes.":
            name, text_value = match.group(1).lower(), match.group(2)
            try:
                value = float(text_value)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RunFailed(f"{where} printed {name} = {text_value}, not a finite number")
            entries.append(Entry("value", name, value, point))
    return entries


# every point must print pm_deg, and a deck with no point lines must print it at least once
def check_figures(entries, where, figure="pm_deg"):
    points = [entry.point for entry in entries if entry.kind == "point"]
    having = {entry.point for entry in entries if entry.kind == "value" and entry.name == figure}
    if not having:
        raise RunFailed(f"{where} printed no {figure}")
    missing = [point for point in points if point not in having]
    if missing:
        raise RunFailed(f"{where} printed no {figure} at {'; '.join(missing)}")


# the least figure with its point; the first of equal ones
def least(entries, figure="pm_deg"):
    found = None
    for entry in entries:
        if entry.kind == "value" and entry.name == figure and (found is None or entry.value < found.value):
            found = entry
    return found


# signoff exits with 1 on a missed row, which is still a measurement; the run's own summary
# line tells a failed run
def read_signoff(printed, code, bench, corner, where):
    if code not in (0, 1):
        last = printed.strip().splitlines()[-1:] or ["no output"]
        raise RunFailed(f"{where}: signoff exited with {code} ({last[0]})")
    summaries = [match for match in map(SUMMARY.match, printed.splitlines())
                 if match and match.group(1) == bench and match.group(2) == corner]
    if len(summaries) != 1:
        raise RunFailed(f"{where}: signoff printed {len(summaries)} summaries of {bench} at {corner}, not 1")
    summary = summaries[0].group(3)
    if not VALUES.fullmatch(summary) or "=none" in summary:
        raise RunFailed(f"{where}: {summary}")
    rows = [line for line in printed.splitlines() if ROW.match(line)]
    missed = any(ROW.match(line).group(2) == "missed" for line in rows)
    if code == 1 and not missed:
        raise RunFailed(f"{where}: signoff exited with 1 and missed no row")
    return rows


def run_signoff(job):
    form, config, bench, corner, out = job
    folder = out / "runs" / form / f"{bench}_{corner}"
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", shown(config), bench, "--corner", corner, "--schematic",
               "--samples", "0", "-j", "1", "--out", str(folder.resolve())]
    where = f"{bench} at {corner} on the {form} netlist"
    start = time.monotonic()
    result = call(command, f"{where}: signoff", RunFailed)
    seconds = time.monotonic() - start
    printed = result.stdout + result.stderr
    (folder.parent / f"{bench}_{corner}.signoff.txt").write_text(printed)

    rows = read_signoff(printed, result.returncode, bench, corner, where)
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log"))
    if len(logs) != 1:
        raise RunFailed(f"{where}: signoff left {len(logs)} run logs in {shown(folder)}, not 1")
    entries = read_log(logs[0].read_text(errors="replace"), f"{where} ({shown(logs[0])})")
    check_figures(entries, where)
    return Run(form, bench, corner, entries, rows, least(entries), seconds, " ".join(command[:9]))


def prepare(form, out, benches, no_extract):
    if form == "schematic":
        netlist = SCHEMATIC / f"{TOP}.spice"
        if not (ROOT / netlist).is_file():
            raise StudyError(f"{netlist} does not exist; make the netlist first")
        config = out / "schematic" / f"{TOP}.toml"
    else:
        if not no_extract:
            extract()
        check_extracted(ROOT / SCHEMATIC, ROOT / EXTRACTED)
        try:
            top = (ROOT / SCHEMATIC / f"{TOP}.spice").read_text()
        except OSError as error:
            raise StudyError(f"cannot read {SCHEMATIC / f'{TOP}.spice'}: {error.strerror}") from None
        netlist = Path(shown(out)) / TOP / f"{TOP}.spice"
        (ROOT / netlist).parent.mkdir(parents=True, exist_ok=True)
        relative = Path(os.path.relpath(ROOT / EXTRACTED, (ROOT / netlist).parent))
        (ROOT / netlist).write_text(drawn_top(top, relative))
        config = out / f"{TOP}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(config_text(netlist, benches))
    return config


def report(run):
    label = "drawn cells" if run.form == "drawn" else "schematic"
    lines = [f"{run.bench} at {run.corner}, {label} ({run.command}, {run.seconds:.0f} s)"]
    for entry in run.entries:
        lines.append(f"  point: {entry.point}" if entry.kind == "point" else f"  {entry.name} = {entry.value:.6g}")
    lines += [f"  {row}" for row in run.rows]
    return "\n".join(lines)


def least_line(run):
    where = f" at {run.least.point}" if run.least.point else ""
    return (f"{run.form:<9s} {run.bench:<8s} {run.corner:<4s} least pm_deg {run.least.value:.3f}{where}"
            f" ({run.seconds:.0f} s)")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--no-extract", action="store_true", help="reuse the extractions in build/extracted")
    parser.add_argument("--schematic-only", action="store_true", help="run the built schematic alone")
    parser.add_argument("--compare", action="store_true", help="run the built schematic as well")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=2)
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corner.split(",") if corner]
    if not corners:
        parser.error("--corner names no corner")
    if args.schematic_only and args.compare:
        parser.error("--schematic-only and --compare exclude each other")
    for bench in args.benches:
        if not re.fullmatch(r"\w+", bench) or not (ROOT / "benches" / f"{bench}.sp").is_file():
            parser.error(f"there is no benches/{bench}.sp")
    forms = ["schematic"] if args.schematic_only else ["drawn", "schematic"] if args.compare else ["drawn"]

    out = Path(args.out)
    out = out if out.is_absolute() else ROOT / out
    try:
        configs = {form: prepare(form, out, args.benches, args.no_extract) for form in forms}
        jobs = [(form, configs[form], bench, corner, out)
                for form in forms for bench in args.benches for corner in corners]
        runs = run_each(run_signoff, jobs, args.jobs)
    except (StudyError, RunFailed) as error:
        sys.exit(f"drawn_loops: {error}")

    for run in runs:
        print(report(run))
        print()
    for run in runs:
        print(least_line(run))


if __name__ == "__main__":
    main()
