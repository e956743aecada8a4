#!/usr/bin/env python3

import argparse
import math
import sys
from pathlib import Path

from fingers import FingerError, devices
from tt_iq import CORNERS, IQ_POINTS, ROOT, RunFailed, run_each, run_iq

CONTROL = ("XM7", "XM14")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
IBIAS_POINTS_UA = (5.6, 7.5, 9.4)
COUNTS = {"iq_point_ma": IQ_POINTS, "mn_ma": IQ_POINTS, "iq_ma": 1}

# bisection of the width factor at which iq_ma passes the target
TARGET_MA = 5.0
NARROWEST = 1.0
WIDEST = 16.0
STEPS = 12


class StudyError(Exception):
    pass


# the instances of one control device at a multiple of its finger count, each a copy of its
# first finger under the next name
def scaled(device, lines, factor):
    fields = lines[0].split()
    try:
        params = dict(field.split("=", 1) for field in fields[6:])
        fingers = int(params["ng"])
    except (ValueError, KeyError):
        raise StudyError(f"{fields[0]} has no readable ng: {lines[0].strip()}") from None
    if fingers != 1 or "w" not in params:
        raise StudyError(f"{fields[0]} is not one finger of a width: {lines[0].strip()}")

    count = max(1, round(len(lines) * factor))
    return [" ".join([f"{device}_{finger}", *fields[1:]]) for finger in range(1, count + 1)]


def is_mos(fields):
    return len(fields) > 5 and fields[0][:1] in "Xx" and fields[5] in MOS_MODELS


# M7 and M14 at a multiple of their sized fingers, each finger an instance of the sized width and
# the rest of the netlist as built; returns the fingers that each was given
def netlist(source, factor, folder):
    if not (source / "iq_control.spice").is_file():
        raise StudyError(f"{source} holds no iq_control.spice")
    folder.mkdir(parents=True, exist_ok=True)
    fingers = {}
    for path in source.glob("*.spice"):
        text = path.read_text()
        if path.name == "iq_control.spice":
            text, fingers = scaled_cell(text, factor, f"{source}/{path.name}")
        (folder / path.name).write_text(text)
    return fingers


def scaled_cell(text, factor, shown):
    lines = text.splitlines()
    mos = {index: line.split() for index, line in enumerate(lines) if is_mos(line.split())}
    try:
        found = devices([(fields[0], tuple(fields[1:])) for fields in mos.values()])
    except FingerError as error:
        raise StudyError(f"{shown}: {error}") from None
    held = [device for device in found if device.upper() in CONTROL]
    if sorted(device.upper() for device in held) != sorted(CONTROL):
        raise StudyError(f"{shown} holds {', '.join(held) or 'none'} of {', '.join(CONTROL)}")

    # the new fingers take the place of the first, the others are dropped
    instance_of = {fields[0]: index for index, fields in mos.items()}
    fingers = {}
    replaced = {}
    for device in held:
        indices = [instance_of[name] for name in found[device]]
        new_lines = scaled(device, [lines[index] for index in indices], factor)
        fingers[device.upper()] = len(new_lines)
        replaced[indices[0]] = new_lines
        replaced.update((index, []) for index in indices[1:])
    edited = [new for index, line in enumerate(lines) for new in replaced.get(index, [line])]
    return "\n".join(edited) + "\n", fingers


# the ibias point of the greatest quiescent current and the current of MN there
# the bench passes iq_ma through a string, so it is held to the points with a relative tolerance
def peak(points, mn, iq_ma):
    if len(points) != IQ_POINTS or len(mn) != IQ_POINTS:
        raise StudyError(f"{len(points)} points of iq and {len(mn)} of MN, {IQ_POINTS} expected")
    if not all(math.isfinite(value) for value in [*points, *mn, iq_ma]):
        raise StudyError(f"iq {points}, MN {mn} and iq_ma {iq_ma} are not all finite")
    index = max(range(IQ_POINTS), key=lambda i: points[i])
    if not math.isclose(points[index], iq_ma, rel_tol=1e-5):
        raise StudyError(f"iq_ma {iq_ma} is not the greatest of the points {points}")
    return IBIAS_POINTS_UA[index], mn[index]


# d(iq_ma)/d(factor) between the least and the greatest factor of the sweep
def slope(rows):
    if not all(math.isfinite(value) for row in rows for value in row):
        raise StudyError(f"a slope needs finite factors and currents, got {rows}")
    if len({factor for factor, _ in rows}) < 2:
        raise StudyError("a slope needs two different width factors")
    low = min(rows)
    high = max(rows)
    return low[0], high[0], (high[1] - low[1]) / (high[0] - low[0])


# the bracket [low, high] of the width factor in which measure(factor) first reaches the
# target, narrowed by a fixed number of halvings; a current that already passes at the
# narrowest end or never passes at the widest is refused
def crossing(measure, target=TARGET_MA, narrowest=NARROWEST, widest=WIDEST, steps=STEPS):
    def measured(factor):
        value = measure(factor)
        if not math.isfinite(value):
            raise StudyError(f"iq_ma at {factor:g} times is {value}")
        return value

    low, high = narrowest, widest
    at_low, at_high = measured(low), measured(high)
    if at_high < target:
        raise StudyError(f"iq_ma is {at_high:.4f} mA at {high:g} times, short of {target:g} mA")
    if at_low >= target:
        raise StudyError(f"iq_ma is already {at_low:.4f} mA at {low:g} times, "
                         f"not below {target:g} mA")

    for _ in range(steps):
        middle = (low + high) / 2
        value = measured(middle)
        if value >= target:
            high, at_high = middle, value
        else:
            low, at_low = middle, value
    return low, at_low, high, at_high


def run(job):
    factor, folder, netlist_folder, corner = job
    try:
        figures = run_iq(folder, netlist_folder,
                         f"iq at {corner} with M7 and M14 at {factor:g} times",
                         corner=corner, counts=COUNTS)
    except RunFailed as error:
        raise RunFailed(f"M7 and M14 at {factor:g} times: {error}") from None
    return factor, figures["iq_point_ma"], figures["mn_ma"], figures["iq_ma"][0]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/netlist/line_driver"))
    parser.add_argument("--out", default=str(ROOT / "build/studies/iq_control"))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--target-ma", type=float, default=TARGET_MA)
    parser.add_argument("factors", nargs="*", type=float, default=[0.5, 0.7, 1.0, 1.4, 2.0])
    args = parser.parse_args(argv)
    if not all(math.isfinite(factor) and factor > 0 for factor in args.factors):
        parser.error("every width factor must be a positive number")
    source = Path(args.netlist)
    out = Path(args.out) / args.corner

    # sweep
    try:
        jobs = []
        fingers = {}
        for factor in args.factors:
            folder = out / f"x{factor:g}"
            fingers[factor] = netlist(source, factor, folder / "netlist")
            jobs.append((factor, folder, folder / "netlist", args.corner))
        rows = []
        for factor, points, mn, iq_ma in run_each(run, jobs, args.jobs):
            rows.append((factor, points, iq_ma, *peak(points, mn, iq_ma)))
        low, high, rise = slope([(row[0], row[2]) for row in rows])
    except (RunFailed, StudyError) as error:
        sys.exit(f"iq_control: {error}")

    mos, res, cap, temp, vdd = CORNERS[args.corner]
    print(f"{args.corner}: {mos}, {res}, {cap}, {temp} C, {vdd:g} V")
    print(f"{'width':>6s} {'M7':>5s} {'M14':>5s} {'iq 5.6 uA':>10s} {'iq 7.5 uA':>10s} "
          f"{'iq 9.4 uA':>10s} {'iq_ma':>8s} {'at uA':>6s} {'MN mA':>8s}")
    for factor, points, iq_ma, ibias, mn in rows:
        print(f"{factor:6.2f} {fingers[factor]['XM7']:5d} {fingers[factor]['XM14']:5d} "
              f"{points[0]:10.3f} {points[1]:10.3f} {points[2]:10.3f} {iq_ma:8.3f} {ibias:6.1f} "
              f"{mn:8.3f}")
    print(f"slope of iq_ma from {low:g} to {high:g} times: {rise:.4f} mA per unit of width factor",
          flush=True)

    # crossing, one run at a time
    crossing_fingers = {}

    def measure(factor):
        folder = out / "crossing" / f"x{factor:.6f}"
        crossing_fingers[factor] = netlist(source, factor, folder / "netlist")
        return run((factor, folder, folder / "netlist", args.corner))[3]

    try:
        below, at_below, above, at_above = crossing(measure, args.target_ma)
    except (RunFailed, StudyError) as error:
        sys.exit(f"iq_control: {error}")
    for word, factor, value in (("reaches", above, at_above), ("stays below", below, at_below)):
        print(f"iq_ma {word} {args.target_ma:g} mA at {factor:.4f} times: "
              f"M7 {crossing_fingers[factor]['XM7']} fingers, "
              f"M14 {crossing_fingers[factor]['XM14']} fingers, {value:.4f} mA")

if __name__ == "__main__":
    main()
