#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

from tt_iq import IQ_POINTS, ROOT, RunFailed, run_each, run_iq

CONTROL = ("XM7", "XM14")
COUNTS = {"iq_point_ma": IQ_POINTS, "mn_ma": IQ_POINTS}


# M7 and M14 at a multiple of their sized fingers, the rest of the netlist as built
def netlist(source, factor, folder):
    folder.mkdir(parents=True, exist_ok=True)
    edited = []
    for path in source.glob("*.spice"):
        text = path.read_text()
        if path.name == "iq_control.spice":
            lines = []
            for line in text.splitlines():
                fields = line.split()
                if fields[:1] and fields[0] in CONTROL:
                    params = dict(field.split("=") for field in fields[6:])
                    fingers = max(1, round(int(params["ng"]) * factor))
                    finger_um = float(params["w"].rstrip("u")) / int(params["ng"])
                    params.update(w=f"{finger_um * fingers:g}u", ng=str(fingers))
                    line = " ".join(fields[:6] + [f"{k}={v}" for k, v in params.items()])
                    edited.append(fields[0])
                lines.append(line)
            text = "\n".join(lines) + "\n"
        (folder / path.name).write_text(text)
    if sorted(edited) != sorted(CONTROL):
        raise SystemExit(f"iq_control: {source}/iq_control.spice holds {', '.join(edited) or 'none'} "
                         f"of {', '.join(CONTROL)}")


def run(job):
    factor, folder, netlist_folder = job
    try:
        figures = run_iq(folder, netlist_folder, f"iq at tt with M7 and M14 at {factor:g} times",
                         counts=COUNTS)
    except RunFailed as error:
        raise RunFailed(f"M7 and M14 at {factor:g} times: {error}") from None
    return factor, figures["iq_point_ma"], figures["mn_ma"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/iq_control"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("factors", nargs="*", type=float, default=[0.5, 0.7, 1.0, 1.4, 2.0])
    args = parser.parse_args()

    jobs = []
    for factor in args.factors:
        folder = Path(args.out) / f"x{factor:g}"
        netlist(Path(args.netlist), factor, folder / "netlist")
        jobs.append((factor, folder, folder / "netlist"))
    try:
        results = run_each(run, jobs, args.jobs)
    except RunFailed as error:
        sys.exit(f"iq_control: {error}")

    print(f"{'width':>6s} {'iq 5.6 uA':>10s} {'iq 7.5 uA':>10s} {'iq 9.4 uA':>10s} {'MN 7.5 uA':>10s}")
    for factor, points, mn in results:
        print(f"{factor:6.2f} {points[0]:10.3f} {points[1]:10.3f} {points[2]:10.3f} {mn[1]:10.3f}")


if __name__ == "__main__":
    main()
