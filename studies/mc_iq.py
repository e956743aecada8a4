#!/usr/bin/env python3

import argparse
import concurrent.futures
import statistics
from pathlib import Path

from tt_iq import ROOT, run_iq

# seeds of its own, apart from those that sign-off draws
FIRST_SEED = 2001


def run(job):
    seed, folder, netlist = job
    figures = run_iq(folder, netlist, f"iq at tt with the kit's mismatch models, seed {seed}",
                     mos="mos_tt_mismatch", extra=[f".option seed={seed}"])
    found = (figures or {}).get("iq_ma", [])
    if len(found) != 1:
        raise SystemExit(f"mc_iq: seed {seed} did not run whole, see {folder}")
    return found[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/mc_iq"))
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    jobs = [(FIRST_SEED + i, Path(args.out) / f"seed_{FIRST_SEED + i}", Path(args.netlist))
            for i in range(args.seeds)]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        values = list(pool.map(run, jobs))
    print(f"iq_ma over {len(values)} seeds from {FIRST_SEED}: mean {statistics.mean(values):.4f}, "
          f"sigma {statistics.stdev(values):.4f}, least {min(values):.4f}, greatest {max(values):.4f}")


if __name__ == "__main__":
    main()
