#!/usr/bin/env python3

import argparse
import csv
import statistics
import subprocess
import sys
from pathlib import Path

# rows of the Monte Carlo report, each read from sign-off's values.csv
ROWS = (("iq_mc", "iq_ma", "mA"), ("thd_mc", "thd_db", "dB"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", required=True)
    parser.add_argument("--independent", required=True, help="the line that mc_iq.py printed")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    with open(args.values, newline="") as handle:
        rows = list(csv.DictReader(handle))
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip() or "unknown"
    lines = [
        ".. written by studies/mc_report.py from the values of make mc",
        "",
        "======== ======== ======== ======== ======== ======== ====",
        "     Row  Samples     Mean    Sigma    Least Greatest Unit",
        "======== ======== ======== ======== ======== ======== ====",
    ]
    for row, figure, unit in ROWS:
        values = [float(r["value"]) for r in rows if r["row"] == row]
        if len(values) < 2:
            sys.exit(f"mc_report: {args.values} holds {len(values)} values of {row}")
        lines.append(f"{row:>8s} {len(values):8d} {statistics.mean(values):8.3f} "
                     f"{statistics.stdev(values):8.3f} {min(values):8.3f} {max(values):8.3f} {unit:>4s}")
    lines.append("======== ======== ======== ======== ======== ======== ====")
    lines.append("")
    lines.append(f"Independent run of studies/mc_iq.py: {args.independent.strip()}")
    lines.append("")
    lines.append(f"Made at revision {revision}.")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
