import concurrent.futures
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# iq_point_ma at ibias 5.6, 7.5 and 9.4 uA, and iq_ma once
IQ_POINTS = 3


class RunFailed(Exception):
    pass


def is_error(line):
    line = line.lstrip()
    return line.startswith("Error") or line.startswith("ERROR") or "simulation(s) aborted" in line


# a printed value as a float, or None when it is garbled or not finite
def finite(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# ngspice exits 0 after a failed op, so its printout is searched for errors as well
def read_figures(printed, code, folder, counts=None):
    error = next((line.strip() for line in printed.splitlines() if is_error(line)), None)
    if code != 0:
        raise RunFailed(f"ngspice in {folder} exited with {code}" + (f": {error}" if error else ""))
    if error:
        raise RunFailed(f"ngspice in {folder}: {error}")

    figures = {}
    for name, text in re.findall(r"^(\w+)[ \t]*=[ \t]*(\S*)", printed, re.M):
        value = finite(text)
        if value is None:
            raise RunFailed(f"ngspice in {folder} printed {name} = {text}, not a finite number")
        figures.setdefault(name, []).append(value)

    for name, count in (counts or {}).items():
        found = len(figures.get(name, []))
        if found != count:
            raise RunFailed(f"ngspice in {folder} printed {found} values of {name}, not {count}")
    return figures


# vin - vmid at the input point of loop_n and loop_p. The output point is the vin that puts vout
# there, which the bench's dc search finds and prints as shift_out.
LOOP_PEAK_V = {"loop_n": -0.5, "loop_p": 0.5}
LOOP_POINT = re.compile(r"point: ibias (\S+) uA, vin at vmid \+ (\S+) V \((input|output)\)")

# the echo rounds vin to 6 digits
SHIFT_TOLERANCE_V = 5e-6


# every point that loop_n or loop_p printed, in order, as (ibias, point, vin - vmid in V)
def loop_points(bench, printed, figures, folder):
    points = []
    for line in printed.splitlines():
        if not line.startswith("point:"):
            continue
        found = LOOP_POINT.fullmatch(line.strip())
        shift = finite(found.group(2)) if found else None
        if shift is None or finite(found.group(1)) is None:
            raise RunFailed(f"ngspice in {folder} printed '{line.strip()}', not a point of {bench}")
        points.append((found.group(1), found.group(3), shift))

    peak = LOOP_PEAK_V[bench]
    for ibias, point, shift in points:
        if point == "input" and not math.isclose(shift, peak, abs_tol=1e-9):
            raise RunFailed(f"ngspice in {folder} ran the input point at {ibias} uA with vin at "
                            f"vmid + {shift:g} V, not vmid + {peak:g} V")
        if point == "output" and not shift * peak > 0:
            raise RunFailed(f"ngspice in {folder} ran the output point at {ibias} uA with vin at "
                            f"vmid + {shift:g} V, on the other side of vmid from its peak")

    # the vin of each output point must be the one its dc search found
    printed_shifts = [shift for _, point, shift in points if point == "output"]
    found_shifts = figures.get("shift_out", [])
    if len(found_shifts) != len(printed_shifts) or not all(
            math.isclose(a, b, abs_tol=SHIFT_TOLERANCE_V) for a, b in zip(found_shifts, printed_shifts)):
        ran = ", ".join(f"{shift:g}" for shift in printed_shifts) or "none"
        searched = ", ".join(f"{shift:g}" for shift in found_shifts) or "none"
        raise RunFailed(f"ngspice in {folder} ran output points at vin = vmid + {ran} V, where its "
                        f"dc search found {searched}")
    return points


# MOS, resistor and capacitor libraries, temperature in C and vdd in V of each corner
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 3.3),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 85, 3.0),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", -40, 3.6),
}

# crossings of the specification's ranges, in the same form
CROSSINGS = {
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", -40, 3.0),
    "ff_hot_low": ("mos_ff", "res_bcs", "cap_bcs", 85, 3.0),
    "ss_bcs": ("mos_ss", "res_bcs", "cap_bcs", 85, 3.0),
    "ff_wcs": ("mos_ff", "res_wcs", "cap_wcs", -40, 3.6),
}


# the iq testbench at one corner on a given netlist, in a folder of its own; mos replaces the
# corner's MOS library (for its mismatch twin), and counts gives the number of values that a
# name must have; returns every printed figure by name
def run_iq(folder, netlist, title, mos=None, extra=(), counts=None, timeout=600, corner="tt"):
    if corner not in CORNERS:
        raise RunFailed(f"no corner {corner}, only {', '.join(CORNERS)}")
    corner_mos, res, cap, temp, vdd = CORNERS[corner]
    return run_bench(folder, "iq.sp", netlist, title, (mos or corner_mos, res, cap, temp, vdd),
                     extra, counts, timeout)


# one testbench of benches/ at a corner given as (MOS, resistor and capacitor libraries,
# temperature, vdd), as run_iq
def run_bench(folder, bench, netlist, title, corner=CORNERS["tt"], extra=(), counts=None,
              timeout=600):
    mos, res, cap, temp, vdd = corner
    folder.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    deck = "\n".join([
        f"* {title}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        *extra,
        f".temp {temp}",
        f".param vdd={vdd:g} rload=50 cload=15p",
        f".include {netlist.resolve() / 'line_driver.spice'}",
        body,
    ])
    (folder / "run.sp").write_text(deck)
    shutil.copy(SPICEINIT, folder)
    printed, code = run_ngspice(folder, timeout)
    return read_figures(printed, code, folder, counts)


# ngspice -b run.sp in its folder; returns what it printed and its exit code, and keeps the
# printout as run.log
def run_ngspice(folder, timeout=600):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"ngspice in {folder} did not finish within {timeout} s") from None
    except OSError as error:
        raise RunFailed(f"ngspice in {folder} did not start: {error}") from None
    printed = result.stdout + "\n" + result.stderr
    (folder / "run.log").write_text(printed)
    return printed, result.returncode


# work on every item, at most jobs at once; after a failure the items not yet started are
# dropped, and the failure of the earliest item that ran is raised
def run_each(work, items, jobs):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(work, item) for item in items]
        concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
        concurrent.futures.wait(futures)
        for future in futures:
            if not future.cancelled() and future.exception() is not None:
                future.result()
        return [future.result() for future in futures]
