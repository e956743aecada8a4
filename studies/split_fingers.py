#!/usr/bin/env python3

import argparse
import math
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
PARAMETERS = ("w", "l", "ng")
GRID_NM = 5
NARROWEST_NM = 150
MAX_FINGER_UM = "10"


class SplitError(Exception):
    pass


def is_mos(fields):
    return bool(fields) and fields[0][:1] in "Xx" and any(MOS_MODEL.fullmatch(field) for field in fields[1:])


# a length such as 568u, in nm
def nanometres(text, name, line):
    if not text.endswith("u"):
        raise SplitError(f"{name} is not in um: {line}")
    try:
        value = Decimal(text[:-1]) * 1000
    except InvalidOperation:
        raise SplitError(f"{name} is not a number: {line}") from None
    if not (value.is_finite() and value > 0):
        raise SplitError(f"{name} is not a positive length: {line}")
    return value


def parameters(fields, line):
    values = {}
    for field in fields:
        key, equals, value = field.partition("=")
        key = key.lower()
        if not equals or key not in PARAMETERS or key in values or not value:
            raise SplitError(f"cannot read {field!r}: {line}")
        values[key] = value
    missing = [key for key in PARAMETERS if key not in values]
    if missing:
        raise SplitError(f"no {', '.join(missing)}: {line}")
    return values


# the least count of instances whose width is at most the limit and on the kit's grid
def finger_count(width_nm, max_nm):
    if width_nm != width_nm.to_integral_value():
        raise SplitError(f"{width_nm} nm is off the {GRID_NM} nm grid at any count")
    width = int(width_nm)
    for count in range(max(1, math.ceil(width_nm / max_nm)), width // NARROWEST_NM + 1):
        if width % (GRID_NM * count) == 0:
            return count
    raise SplitError(f"no count from {math.ceil(width_nm / max_nm)} to {width // NARROWEST_NM} "
                     f"puts {width} nm on the {GRID_NM} nm grid")


def micrometres_text(nm):
    return format((Decimal(nm) / 1000).normalize(), "f")


# one MOS line as its instances; the count comes back with them
def split_line(line, max_nm):
    fields = line.split()
    if len(fields) < 6 or not MOS_MODEL.fullmatch(fields[5]):
        raise SplitError(f"not NAME d g s b MODEL: {line}")
    values = parameters(fields[6:], line)
    width_nm = nanometres(values["w"], "w", line)
    nanometres(values["l"], "l", line)
    try:
        fingers = int(values["ng"])
    except ValueError:
        raise SplitError(f"ng is not a whole number: {line}") from None
    if fingers < 1:
        raise SplitError(f"ng is below 1: {line}")

    try:
        count = finger_count(width_nm, max_nm)
    except SplitError as error:
        raise SplitError(f"{fields[0]}: {error}") from None
    finger = micrometres_text(int(width_nm) // count)
    nets = " ".join(fields[1:6])
    return [f"{fields[0]}_{index} {nets} w={finger}u l={values['l']} ng=1"
            for index in range(1, count + 1)], count


def split_text(text, max_nm):
    lines = []
    total = 0
    after_mos = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if after_mos and line.lstrip().startswith("+"):
                raise SplitError(f"a continuation of a MOS line is not read: {line}")
            after_mos = is_mos(fields)
            if after_mos:
                instances, count = split_line(line, max_nm)
                lines.extend(instances)
                total += count
            else:
                lines.append(line)
        except SplitError as error:
            raise SplitError(f"line {number}: {error}") from None
    return "\n".join(lines) + "\n", total


# every .spice of the folder, split or copied; the instance count of each file
def split_folder(source, out, max_finger_um=MAX_FINGER_UM):
    try:
        max_nm = Decimal(str(max_finger_um)) * 1000
    except InvalidOperation:
        raise SplitError(f"finger limit {max_finger_um!r} is not a number") from None
    if not (max_nm.is_finite() and max_nm >= NARROWEST_NM):
        raise SplitError(f"finger limit {max_finger_um} um is below {NARROWEST_NM} nm")
    if not source.is_dir():
        raise SplitError(f"{source} is not a folder")
    paths = sorted(source.glob("*.spice"))
    if not paths:
        raise SplitError(f"{source} holds no .spice file")

    texts = {}
    counts = {}
    for path in paths:
        try:
            texts[path.name], counts[path.name] = split_text(path.read_text(), max_nm)
        except SplitError as error:
            raise SplitError(f"{path}: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / name).write_text(text)
    return counts


def report(counts):
    width = max(len(name) for name in counts)
    lines = [f"{name:<{width}}  {count:5d}" for name, count in counts.items()]
    lines.append(f"{'total':<{width}}  {sum(counts.values()):5d}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy a netlist folder with one MOS instance per finger")
    parser.add_argument("--netlist", type=Path, default=ROOT / "netlist/line_driver")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--max-finger-um", default=MAX_FINGER_UM)
    args = parser.parse_args(argv)
    try:
        counts = split_folder(args.netlist, args.out, args.max_finger_um)
    except SplitError as error:
        print(f"split_fingers: {error}", file=sys.stderr)
        return 1
    print(f"MOS instances of at most {args.max_finger_um} um in {args.out}")
    print(report(counts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
