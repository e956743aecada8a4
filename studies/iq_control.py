#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CONTROL = ("XM7", "XM14")


# M7 and M14 at a multiple of their sized fingers, the rest of the netlist as built
def netlist(source, factor, folder):
    folder.mkdir(parents=True, exist_ok=True)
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
                lines.append(line)
            text = "\n".join(lines) + "\n"
        (folder / path.name).write_text(text)


def run(job):
    factor, folder, netlist_folder = job
    body = (ROOT / "benches/iq.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([
        "* iq at tt with the control devices scaled",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=3.3 rload=50 cload=15p",
        f".include {netlist_folder / 'line_driver.spice'}",
        body,
    ])
    (folder / "run.sp").write_text(deck)
    shutil.copy(SPICEINIT, folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    points = [float(v) for v in re.findall(r"^iq_point_ma\s*=\s*(\S+)", result.stdout, re.M)]
    mn = [float(v) for v in re.findall(r"^mn_ma\s*=\s*(\S+)", result.stdout, re.M)]
    if result.returncode != 0 or len(points) != 3 or len(mn) != 3:
        raise SystemExit(f"iq_control: the run at {factor} did not run whole, see {folder}")
    return factor, points, mn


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
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))

    print(f"{'width':>6s} {'iq 5.6 uA':>10s} {'iq 7.5 uA':>10s} {'iq 9.4 uA':>10s} {'MN 7.5 uA':>10s}")
    for factor, points, mn in results:
        print(f"{factor:6.2f} {points[0]:10.3f} {points[1]:10.3f} {points[2]:10.3f} {mn[1]:10.3f}")


if __name__ == "__main__":
    main()
