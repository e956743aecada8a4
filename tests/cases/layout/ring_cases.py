# $PYTHON_EXE tests/cases/layout/ring_cases.py FOLDER
# small SG13G2 cells for the guard-ring check, each written as FOLDER/NAME.gds with its cell CELL
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

CELL = "ring_case"
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal2_text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3_text": (30, 25),
    "NWell": (31, 0),
}

# ring geometry in um, relative to the device origin
HOLE = (-0.9, -0.9, 2.9, 1.9)
WIDTH = 0.5
CONTACT = 0.16
VIA = 0.19
PITCH = 0.4
PSD_OVER = 0.03
NWELL_OVER = 0.4
SECOND = 6.0


class Sketch:
    def __init__(self, layout=None, name=CELL):
        self.layout = layout or pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer + "_text"])
        self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(x, y)))

    def write(self, folder, name):
        path = os.path.join(folder, name + ".gds")
        self.layout.write(path)
        return path


def sides(x, y, hole=HOLE, width=WIDTH):
    left, bottom, right, top = hole
    return {
        "bottom": (x + left - width, y + bottom - width, x + right + width, y + bottom),
        "top": (x + left - width, y + top, x + right + width, y + top + width),
        "left": (x + left - width, y + bottom, x + left, y + top),
        "right": (x + right, y + bottom, x + right + width, y + top),
    }


def along(side, box):
    """Centres of the contacts of one ring side, kept clear of the corners."""
    left, bottom, right, top = box
    if side in ("bottom", "top"):
        start, stop, middle = left + 0.3 + (top - bottom), right - 0.3 - (top - bottom), (bottom + top) / 2
    else:
        start, stop, middle = bottom + 0.3, top - 0.3, (left + right) / 2
    count = int(round((stop - start) / PITCH)) + 1
    points = [start + number * PITCH for number in range(count)]
    if side in ("bottom", "top"):
        return [(point, middle) for point in points]
    return [(middle, point) for point in points]


def device(sketch, x, y, pmos, metal=True):
    sketch.box("Activ", x, y, x + 2.0, y + 1.0)
    for gate in (0.6, 1.27):
        sketch.box("GatPoly", x + gate, y - 0.18, x + gate + 0.13, y + 1.18)
    for terminal in (0.3, 1.0, 1.7):
        sketch.square("Cont", x + terminal, y + 0.5, CONTACT)
        if metal:
            sketch.box("Metal1", x + terminal - 0.13, y + 0.1, x + terminal + 0.13, y + 0.9)
    if pmos:
        sketch.box("pSD", x - 0.18, y - 0.18, x + 2.18, y + 1.18)


def ring(sketch, x, y, pmos, rail, no_activ=(), no_metal=(), no_contacts=(), psd=None,
         rail_metal="Metal2", hole=HOLE, width=WIDTH, strap=True):
    psd = not pmos if psd is None else psd
    boxes = sides(x, y, hole, width)
    for side, box in boxes.items():
        if side not in no_activ:
            sketch.box("Activ", *box)
            if psd:
                left, bottom, right, top = box
                sketch.box("pSD", left - PSD_OVER, bottom - PSD_OVER, right + PSD_OVER, top + PSD_OVER)
        if side not in no_metal:
            sketch.box("Metal1", *box)
        if side not in no_contacts:
            for point in along(side, box):
                sketch.square("Cont", *point, CONTACT)
    if pmos:
        left, bottom = boxes["bottom"][:2]
        right, top = boxes["top"][2:]
        sketch.box("NWell", left - NWELL_OVER, bottom - NWELL_OVER, right + NWELL_OVER, top + NWELL_OVER)

    if strap:
        tie(sketch, x, y, rail, rail_metal, hole, width)


def tie(sketch, x, y, rail, rail_metal="Metal2", hole=HOLE, width=WIDTH):
    """A strap along the bottom side of a ring up to the labelled metal."""
    bar = sides(x, y, hole, width)["bottom"]
    points = along("bottom", bar)
    for point in points:
        sketch.square("Via1", *point, VIA)
    sketch.box("Metal2", *bar)
    if rail_metal == "Metal3":
        for point in points:
            sketch.square("Via2", *point, VIA)
        sketch.box("Metal3", *bar)
    if rail is not None:
        sketch.label(rail_metal, rail, *points[len(points) // 2])


def single(folder, name, pmos=False, rail=None, **parts):
    sketch = Sketch()
    device(sketch, 0.0, 0.0, pmos)
    ring(sketch, 0.0, 0.0, pmos, rail or ("vdd" if pmos else "vss"), **parts)
    return sketch.write(folder, name)


# passing cells

def good_nmos(folder):
    return single(folder, "good_nmos")


def good_pmos(folder):
    return single(folder, "good_pmos", pmos=True)


def rail_on_metal3(folder):
    return single(folder, "rail_on_metal3", rail_metal="Metal3")


def ring_in_child_cell(folder):
    # the label sits in the parent, so the rail is found only across the hierarchy
    child = Sketch(name="ring_child")
    device(child, 0.0, 0.0, False)
    ring(child, 0.0, 0.0, False, None)
    parent = Sketch(child.layout)
    parent.cell.insert(pya.DCellInstArray(child.cell.cell_index(), pya.DTrans(5.0, 3.0)))
    points = along("bottom", sides(5.0, 3.0)["bottom"])
    parent.label("Metal2", "vss", *points[len(points) // 2])
    return parent.write(folder, "ring_in_child_cell")


# failing cells

def activ_side_missing(folder):
    return single(folder, "activ_side_missing", no_activ=("left",))


def metal_side_missing(folder):
    return single(folder, "metal_side_missing", no_metal=("top",))


def side_without_contacts(folder):
    return single(folder, "side_without_contacts", no_contacts=("right",))


def nmos_ring_without_psd(folder):
    return single(folder, "nmos_ring_without_psd", psd=False)


def nmos_ring_on_vdd(folder):
    return single(folder, "nmos_ring_on_vdd", rail="vdd")


def pmos_ring_on_vss(folder):
    return single(folder, "pmos_ring_on_vss", pmos=True, rail="vss")


def pmos_ring_with_psd(folder):
    return single(folder, "pmos_ring_with_psd", pmos=True, psd=True)


def ring_unlabelled(folder):
    sketch = Sketch()
    device(sketch, 0.0, 0.0, False)
    ring(sketch, 0.0, 0.0, False, None)
    return sketch.write(folder, "ring_unlabelled")


def pmos_ring_on_own_source(folder):
    # the well of a PMOS tied to its own source: the ring reaches the source strip through Metal2
    sketch = Sketch()
    device(sketch, 0.0, 0.0, True)
    ring(sketch, 0.0, 0.0, True, None)
    sketch.square("Via1", 0.3, 0.5, VIA)
    sketch.box("Metal2", 0.2, sides(0.0, 0.0)["bottom"][1], 0.4, 0.6)
    return sketch.write(folder, "pmos_ring_on_own_source")


def pmos_ring_unlabelled(folder):
    sketch = Sketch()
    device(sketch, 0.0, 0.0, True)
    ring(sketch, 0.0, 0.0, True, None)
    return sketch.write(folder, "pmos_ring_unlabelled")


def pmos_in_p_ring(folder):
    # a p+ ring on vdd inside a good n+ ring, so only the choice of the innermost ring fails it
    sketch = Sketch()
    device(sketch, 0.0, 0.0, True)
    ring(sketch, 0.0, 0.0, True, "vdd")
    ring(sketch, 0.0, 0.0, False, "vdd", psd=True, hole=(-0.5, -0.5, 2.5, 1.5), width=0.3)
    return sketch.write(folder, "pmos_in_p_ring")


def two_devices(folder, name, bad_first):
    sketch = Sketch()

    def good():
        device(sketch, 0.0, 0.0, False)
        ring(sketch, 0.0, 0.0, False, "vss")

    def bad():
        device(sketch, SECOND, 0.0, False)
        ring(sketch, SECOND, 0.0, False, "vss", no_activ=("right",))

    for draw in (bad, good) if bad_first else (good, bad):
        draw()
    return sketch.write(folder, name)


def child_placed_twice(folder):
    # one child cell, tied to vss where it is placed first and to vdd where it is placed again
    child = Sketch(name="ring_child")
    device(child, 0.0, 0.0, False)
    ring(child, 0.0, 0.0, False, None, strap=False)
    parent = Sketch(child.layout)
    for x, rail in ((0.0, "vss"), (SECOND, "vdd")):
        parent.cell.insert(pya.DCellInstArray(child.cell.cell_index(), pya.DTrans(x, 0.0)))
        tie(parent, x, 0.0, rail)
    return parent.write(folder, "child_placed_twice")


def two_devices_bad_drawn_last(folder):
    return two_devices(folder, "two_devices_bad_drawn_last", bad_first=False)


def two_devices_bad_drawn_first(folder):
    return two_devices(folder, "two_devices_bad_drawn_first", bad_first=True)


# cells the check cannot run on

def no_metal1(folder):
    sketch = Sketch()
    device(sketch, 0.0, 0.0, False, metal=False)
    for side, box in sides(0.0, 0.0).items():
        sketch.box("Activ", *box)
        sketch.box("pSD", *box)
        for point in along(side, box):
            sketch.square("Cont", *point, CONTACT)
    return sketch.write(folder, "no_metal1")


def no_gatpoly(folder):
    sketch = Sketch()
    device(sketch, 0.0, 0.0, False)
    ring(sketch, 0.0, 0.0, False, "vss")
    sketch.layout.clear_layer(sketch.layout.layer(*LAYERS["GatPoly"]))
    return sketch.write(folder, "no_gatpoly")


def gate_beside_activ(folder):
    sketch = Sketch()
    sketch.box("Activ", 0.0, 0.0, 2.0, 1.0)
    sketch.box("GatPoly", 2.5, -0.18, 2.63, 1.18)
    ring(sketch, 0.0, 0.0, False, "vss")
    return sketch.write(folder, "gate_beside_activ")


def garbled(folder):
    # a stream cut short in the middle of a record, as an interrupted copy leaves it
    sketch = Sketch()
    device(sketch, 0.0, 0.0, False)
    ring(sketch, 0.0, 0.0, False, "vss")
    path = sketch.write(folder, "garbled")
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2 + 3])
    return path


CASES = [
    good_nmos, good_pmos, rail_on_metal3, ring_in_child_cell,
    activ_side_missing, metal_side_missing, side_without_contacts, nmos_ring_without_psd,
    nmos_ring_on_vdd, pmos_ring_on_vss, pmos_ring_with_psd, ring_unlabelled, pmos_in_p_ring,
    pmos_ring_on_own_source, pmos_ring_unlabelled,
    child_placed_twice, two_devices_bad_drawn_last, two_devices_bad_drawn_first,
    no_metal1, no_gatpoly, gate_beside_activ, garbled,
]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    for case in CASES:
        print(case(sys.argv[1]))
