#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# seeds of its own, apart from those that sign-off draws
FIRST_SEED = 2001


def run(job):
    seed, folder, netlist = job
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches/iq.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([
        f"* iq at tt with the kit's mismatch models, seed {seed}",
        f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".option seed={seed}",
        ".temp 27",
        ".param vdd=3.3 rload=50 cload=15p",
        f".include {netlist / 'line_driver.spice'}",
        body,
    ])
    (folder / "run.sp").write_text(deck)
    shutil.copy(SPICEINIT, folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    found = re.findall(r"^iq_ma\s*=\s*(\S+)", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise SystemExit(f"mc_iq: seed {seed} did not run whole, see {folder}")
    return float(found[0])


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
