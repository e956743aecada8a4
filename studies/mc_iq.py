#!/usr/bin/env python3

import argparse
import re
import statistics
import sys
from pathlib import Path

from tt_iq import CORNERS, IQ_POINTS, ROOT, RunFailed, finite, run_each, run_iq

# seeds of its own, apart from those that sign-off draws
FIRST_SEED = 2001

# every value of one seed's run; iq_ma is the greatest point, printed once
COUNTS = {"iq_point_ma": IQ_POINTS, "iq_ma": 1}

SUMMARY = re.compile(rf"iq_ma at ({'|'.join(CORNERS)}) over (\d+) seeds from (\d+): mean (\S+), "
                     r"sigma (\S+), least (\S+), greatest (\S+)")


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


def summary(values, first_seed, corner):
    return (f"iq_ma at {corner} over {len(values)} seeds from {first_seed}: "
            f"mean {statistics.mean(values):.4f}, sigma {statistics.stdev(values):.4f}, "
            f"least {min(values):.4f}, greatest {max(values):.4f}")


# the figures of a summary line, or ValueError for a line that is garbled or cut short
def read_summary(line):
    match = SUMMARY.fullmatch(line.strip())
    if not match:
        raise ValueError(f"'{line.strip()}' is not a summary of mc_iq.py")
    corner, seeds, first_seed = match[1], int(match[2]), int(match[3])
    figures = []
    for text in match.groups()[3:]:
        value = finite(text)
        if value is None:
            raise ValueError(f"'{line.strip()}' holds {text}, not a finite number")
        figures.append(value)
    mean, sigma, least, greatest = figures
    if seeds < 2 or first_seed < 1 or sigma < 0 or not least <= mean <= greatest:
        raise ValueError(f"'{line.strip()}' is not a consistent summary")
    return {"corner": corner, "seeds": seeds, "first_seed": first_seed, "mean": mean, "sigma": sigma,
            "least": least, "greatest": greatest}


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

    seeds = range(args.first_seed, args.first_seed + args.seeds)
    jobs = [(seed, Path(args.out) / f"seed_{seed}", Path(args.netlist), args.corner) for seed in seeds]
    try:
        values = run_each(run, jobs, args.jobs)
    except RunFailed as error:
        sys.exit(f"mc_iq: {error}")
    print(summary(values, args.first_seed, args.corner))


if __name__ == "__main__":
    main()
