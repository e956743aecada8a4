# Shared parts of the project's own layout checks: the SG13G2 layer map, reading one cell of a
# GDS, and the way a check reports. Each check runs as
#   klayout -zz -r rules/NAME.py -rd gds=FILE -rd cell=CELL [-rd OPTION=VALUE ...]
# and its function can be imported by its tests under a Python that has the klayout module.
# A check prints one line for each figure, then a last line NAME PASS or NAME FAIL. It exits 0 on a
# pass, 1 on a violation and 2 when it cannot run (a missing or garbled file, a missing cell or
# layer, a bad option), so that a check that cannot run never reads as a pass.
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

# drawing layers of "SG13G2 Layout Rules"; labels sit on datatype 25 and pins on 2 of a metal
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
TEXT_DATATYPE = 25
PIN_DATATYPE = 2


class CheckError(Exception):
    """The check cannot run; never a pass."""


class Result:
    def __init__(self, name):
        self.name = name
        self.lines = []
        self.failures = 0

    def report(self, line, ok=True):
        self.lines.append(line + ("" if ok else "  <- FAIL"))
        if not ok:
            self.failures += 1

    @property
    def passed(self):
        return self.failures == 0

    def text(self):
        verdict = "PASS" if self.passed else "FAIL"
        return "\n".join(self.lines + [f"{self.name} {verdict}"])


def load(path, cell_name):
    """The layout and the named cell of a GDS file."""
    if not path:
        raise CheckError("no GDS file given (-rd gds=FILE)")
    if not cell_name:
        raise CheckError("no cell given (-rd cell=NAME)")
    if not os.path.isfile(path):
        raise CheckError(f"{path} does not exist")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def layer_index(layout, name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.find_layer(number, drawing if datatype is None else datatype)


def region(layout, cell, name):
    """The merged shapes of one drawing layer in the cell and everything below it."""
    index = layer_index(layout, name)
    if index is None:
        return pya.Region()
    shapes = pya.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def need(layout, cell, names):
    """The merged region of each named layer; a layer that the cell does not draw fails."""
    regions = {}
    for name in names:
        shapes = region(layout, cell, name)
        if shapes.is_empty():
            raise CheckError(f"cell {cell.name} draws nothing on {name}, which the check needs")
        regions[name] = shapes
    return regions


def um(layout, value):
    return value * layout.dbu


def where(layout, box):
    """A point of a box in um, for the report."""
    center = box.center()
    return f"({um(layout, center.x):.3f}, {um(layout, center.y):.3f}) um"


def main(name, check, options):
    """Run a check from the -rd variables of klayout -zz -r; exits 0, 1 or 2."""
    try:
        result = check(options.get("gds"), options.get("cell"), options)
    except CheckError as error:
        print(f"{name}: {error}", file=sys.stderr)
        print(f"{name} FAIL (cannot run)")
        sys.exit(2)
    print(result.text())
    sys.exit(0 if result.passed else 1)
