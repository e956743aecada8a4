#!/usr/bin/env python3

import argparse
import re
import statistics
import sys
from pathlib import Path

from fingers import FINGER, FingerError, devices
from tt_iq import CORNERS, IQ_POINTS, ROOT, RunFailed, finite, run_each, run_iq

# seeds of its own, apart from those that sign-off draws
FIRST_SEED = 2001

# every value of one seed's run; iq_ma is the greatest point, printed once
COUNTS = {"iq_point_ma": IQ_POINTS, "iq_ma": 1}

# the two forms of the netlist, as the summary line names them
FORMS = ("one instance per device", "one instance per finger")
MOS_MODEL = re.compile(r"sg13_(hv|lv)_[np]mos", re.IGNORECASE)

SUMMARY = re.compile(rf"iq_ma at ({'|'.join(CORNERS)}), ({'|'.join(FORMS)}), over (\d+) seeds from "
                     r"(\d+): mean (\S+), sigma (\S+), least (\S+), greatest (\S+)")


class FormError(Exception):
    pass


# the MOS instances of line_driver.spice and of the files it includes, each file's as (name,
# the rest of the line)
def mos_instances(folder):
    pending = [Path(folder) / "line_driver.spice"]
    found = {}
    while pending:
        path = pending.pop(0)
        if path in found:
            raise FormError(f"{path} is included twice")
        try:
            text = path.read_text()
        except OSError as error:
            raise FormError(f"cannot read {path}: {error.strerror}") from None
        instances = found[path] = []
        after_mos = False
        for number, line in enumerate(text.splitlines(), 1):
            fields = line.split()
            place = f"{path} line {number}"
            if after_mos and line.lstrip().startswith("+"):
                raise FormError(f"{place}: a continuation of a MOS line is not read")
            after_mos = False
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".include":
                if len(fields) != 2:
                    raise FormError(f"{place}: an include names one file: {line}")
                pending.append(path.parent / fields[1])
            elif any(MOS_MODEL.fullmatch(field) for field in fields):
                if len(fields) < 6 or fields[0][:1] not in "Xx" or not MOS_MODEL.fullmatch(fields[5]):
                    raise FormError(f"{place}: not NAME d g s b MODEL: {line}")
                instances.append((fields[0], tuple(fields[1:])))
                after_mos = True
    return found


def is_finger(name, joined):
    return bool(FINGER.fullmatch(name)) and "ng=1" in (field.lower() for field in joined)


# the form of a netlist folder: every MOS instance a device, or every one a finger (NAME_1 to
# NAME_k with ng=1, gathered into devices by fingers.py); a netlist that mixes them fails
def netlist_form(folder):
    found = mos_instances(folder)
    every = [(path, name, is_finger(name, joined)) for path, instances in found.items()
             for name, joined in instances]
    if not every:
        raise FormError(f"{folder} holds no MOS instance")
    fingers = [(path, name) for path, name, finger in every if finger]
    others = [(path, name) for path, name, finger in every if not finger]
    if not fingers:
        return FORMS[0]
    if others:
        raise FormError(f"{folder} mixes one instance per finger ({fingers[0][1]} in "
                        f"{fingers[0][0].name}) with one per device ({others[0][1]} in "
                        f"{others[0][0].name})")
    for path, instances in found.items():
        try:
            devices(instances)
        except FingerError as error:
            raise FormError(f"{path}: {error}") from None
    return FORMS[1]


# the corner's own MOS library is swapped for its mismatch twin
def run(job):
    seed, folder, netlist, corner = job
    try:
        figures = run_iq(folder, netlist, f"iq at {corner} with the kit's mismatch models, seed {seed}",
                         corner=corner, mos=f"{CORNERS[corner][0]}_mismatch",
                         extra=[f".option seed={seed}"], counts=COUNTS)
    except RunFailed as error:
        raise RunFailed(f"seed {seed}: {error}") from None
    return figures["iq_ma"][0]


def summary(values, first_seed, corner, form):
    return (f"iq_ma at {corner}, {form}, over {len(values)} seeds from {first_seed}: "
            f"mean {statistics.mean(values):.4f}, sigma {statistics.stdev(values):.4f}, "
            f"least {min(values):.4f}, greatest {max(values):.4f}")


# the figures of a summary line, or ValueError for a line that is garbled or cut short
def read_summary(line):
    match = SUMMARY.fullmatch(line.strip())
    if not match:
        raise ValueError(f"'{line.strip()}' is not a summary of mc_iq.py")
    corner, form, seeds, first_seed = match[1], match[2], int(match[3]), int(match[4])
    figures = []
    for text in match.groups()[4:]:
        value = finite(text)
        if value is None:
            raise ValueError(f"'{line.strip()}' holds {text}, not a finite number")
        figures.append(value)
    mean, sigma, least, greatest = figures
    if seeds < 2 or first_seed < 1 or sigma < 0 or not least <= mean <= greatest:
        raise ValueError(f"'{line.strip()}' is not a consistent summary")
    return {"corner": corner, "form": form, "seeds": seeds, "first_seed": first_seed, "mean": mean,
            "sigma": sigma, "least": least, "greatest": greatest}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/mc_iq"))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.seeds < 2:
        parser.error("--seeds must be at least 2 for a sample sigma")
    if args.first_seed < 1:
        parser.error("--first-seed must be a positive seed")

    try:
        form = netlist_form(Path(args.netlist))
    except FormError as error:
        sys.exit(f"mc_iq: {error}")

    seeds = range(args.first_seed, args.first_seed + args.seeds)
    jobs = [(seed, Path(args.out) / f"seed_{seed}", Path(args.netlist), args.corner) for seed in seeds]
    try:
        values = run_each(run, jobs, args.jobs)
    except RunFailed as error:
        sys.exit(f"mc_iq: {error}")
    print(summary(values, args.first_seed, args.corner, form))


if __name__ == "__main__":
    main()
