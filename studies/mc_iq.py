#!/usr/bin/env python3

import argparse
import re
import statistics
import sys
from pathlib import Path

from tt_iq import IQ_POINTS, ROOT, RunFailed, finite, run_each, run_iq

# seeds of its own, apart from those that sign-off draws
FIRST_SEED = 2001

# every value of one seed's run; iq_ma is the greatest point, printed once
COUNTS = {"iq_point_ma": IQ_POINTS, "iq_ma": 1}

SUMMARY = re.compile(r"iq_ma over (\d+) seeds from (\d+): mean (\S+), sigma (\S+), "
                     r"least (\S+), greatest (\S+)")


def run(job):
    seed, folder, netlist = job
    try:
        figures = run_iq(folder, netlist, f"iq at tt with the kit's mismatch models, seed {seed}",
                         mos="mos_tt_mismatch", extra=[f".option seed={seed}"], counts=COUNTS)
    except RunFailed as error:
        raise RunFailed(f"seed {seed}: {error}") from None
    return figures["iq_ma"][0]


def summary(values, first_seed):
    return (f"iq_ma over {len(values)} seeds from {first_seed}: mean {statistics.mean(values):.4f}, "
            f"sigma {statistics.stdev(values):.4f}, least {min(values):.4f}, "
            f"greatest {max(values):.4f}")


# the figures of a summary line, or ValueError for a line that is garbled or cut short
def read_summary(line):
    match = SUMMARY.fullmatch(line.strip())
    if not match:
        raise ValueError(f"'{line.strip()}' is not a summary of mc_iq.py")
    seeds, first_seed = int(match[1]), int(match[2])
    figures = []
    for text in match.groups()[2:]:
        value = finite(text)
        if value is None:
            raise ValueError(f"'{line.strip()}' holds {text}, not a finite number")
        figures.append(value)
    mean, sigma, least, greatest = figures
    if seeds < 2 or sigma < 0 or not least <= mean <= greatest:
        raise ValueError(f"'{line.strip()}' is not a consistent summary")
    return {"seeds": seeds, "first_seed": first_seed, "mean": mean, "sigma": sigma,
            "least": least, "greatest": greatest}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/mc_iq"))
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.seeds < 2:
        parser.error("--seeds must be at least 2 for a sample sigma")

    jobs = [(FIRST_SEED + i, Path(args.out) / f"seed_{FIRST_SEED + i}", Path(args.netlist))
            for i in range(args.seeds)]
    try:
        values = run_each(run, jobs, args.jobs)
    except RunFailed as error:
        sys.exit(f"mc_iq: {error}")
    print(summary(values, FIRST_SEED))


if __name__ == "__main__":
    main()
