import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


# the iq testbench at tt, 3.3 V and 27 C on a given netlist, in a folder of its own; returns
# every printed figure by name, or None when ngspice fails
def run_iq(folder, netlist, title, mos="mos_tt", extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches/iq.sp").read_text().split("\n", 1)[1]
    deck = "\n".join([
        f"* {title}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        *extra,
        ".temp 27",
        ".param vdd=3.3 rload=50 cload=15p",
        f".include {netlist / 'line_driver.spice'}",
        body,
    ])
    (folder / "run.sp").write_text(deck)
    shutil.copy(SPICEINIT, folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600)
    if result.returncode != 0:
        return None
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures
