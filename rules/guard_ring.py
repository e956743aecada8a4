# klayout -zz -r rules/guard_ring.py -rd gds=FILE -rd cell=CELL [-rd nrail=vss] [-rd prail=vdd]
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (TEXT_DATATYPE, CheckError, Result, layer_index, load, main, need, pya,  # noqa: E402
                    region, where)

NAME = "guard_ring"
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
SIDES = ("left", "right", "bottom", "top")
OPTIONS = ("gds", "cell", "nrail", "prail")


def rail_option(options, key, default):
    value = options.get(key, default)
    if value is None:
        return default
    value = str(value).strip()
    if not value:
        raise CheckError(f"option {key} is empty")
    return value


def smallest_hole(polygon, device):
    best = None
    for number in range(polygon.holes()):
        hole = pya.Polygon(list(polygon.each_point_hole(number)))
        if not (pya.Region(device) - pya.Region(hole)).is_empty():
            continue
        if best is None or hole.area() < best.area():
            best = hole
    return best


def innermost_ring(candidates, device):
    """The polygon whose smallest enclosing hole holds the device, with that hole."""
    found = []
    for polygon in candidates:
        hole = smallest_hole(polygon, device)
        if hole is not None:
            found.append((hole.area(), polygon, hole))
    if not found:
        return None, None
    _, polygon, hole = min(found, key=lambda item: item[0])
    return polygon, hole


def coverage(shapes, layer):
    if shapes.is_empty():
        return "none"
    if (shapes - layer).is_empty():
        return "full"
    if (shapes & layer).is_empty():
        return "none"
    return "part"


def implant_of(shapes, psd, nwell):
    if shapes.is_empty():
        return "none"
    names = {
        ("full", "none"): "p+",
        ("none", "full"): "n+",
        ("full", "full"): "p+ in NWell",
        ("none", "none"): "n+ outside NWell",
    }
    cover = (coverage(shapes, psd), coverage(shapes, nwell))
    return names.get(cover, "mixed (pSD {}, NWell {})".format(*cover))


def count_sides(contacts, inner):
    counts = dict.fromkeys(SIDES, 0)
    for contact in contacts.each():
        center = contact.bbox().center()
        across_x = inner.left <= center.x <= inner.right
        across_y = inner.bottom <= center.y <= inner.top
        if center.x < inner.left and across_y:
            counts["left"] += 1
        elif center.x > inner.right and across_y:
            counts["right"] += 1
        elif center.y < inner.bottom and across_x:
            counts["bottom"] += 1
        elif center.y > inner.top and across_x:
            counts["top"] += 1
    return counts


def inner_point(polygon):
    # a vertex lies on the boundary, where probing is unreliable, so take the middle of a trapezoid
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return pya.Point(x, y)


class Nets:
    def __init__(self, layout, cell):
        self.extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
        self.extractor.threads = 1
        previous = None
        for number, metal in enumerate(METALS):
            index = layer_index(layout, metal)
            drawn = self.extractor.make_layer(index, metal) if index is not None \
                else self.extractor.make_layer(metal)
            self.extractor.connect(drawn)
            labels = layer_index(layout, metal, TEXT_DATATYPE)
            if labels is not None:
                text = self.extractor.make_text_layer(labels, metal + "_text")
                self.extractor.connect(drawn, text)
            if previous is not None:
                cut = layer_index(layout, CUTS[number - 1])
                if cut is not None:
                    via = self.extractor.make_layer(cut, CUTS[number - 1])
                    self.extractor.connect(via)
                    self.extractor.connect(previous, via)
                    self.extractor.connect(via, drawn)
            if number == 0:
                self.metal1 = drawn
            previous = drawn
        self.extractor.extract_netlist()

    def ids(self, polygons):
        found = set()
        for polygon in polygons:
            net = self.extractor.probe_net(self.metal1, inner_point(polygon))
            if net is not None:
                found.add(net.cluster_id)
        return found

    def name(self, polygons):
        """The label of the net under each Metal1 polygon, joined when they differ."""
        names = []
        for polygon in polygons:
            net = self.extractor.probe_net(self.metal1, inner_point(polygon))
            label = "unlabelled" if net is None or not net.name else net.name
            if label not in names:
                names.append(label)
        return "+".join(names) if names else "none"


def check(gds, cell_name, options):
    nrail = rail_option(options, "nrail", "vss")
    prail = rail_option(options, "prail", "vdd")
    layout, cell = load(gds, cell_name)

    layers = need(layout, cell, ["Activ", "GatPoly", "Cont", "Metal1"])
    activ, gate, cont, metal1 = (layers[name] for name in ("Activ", "GatPoly", "Cont", "Metal1"))
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")

    # devices and taps
    devices = sorted(activ.overlapping(gate).each(), key=lambda item: (item.bbox().center().y,
                                                                       item.bbox().center().x))
    if not devices:
        raise CheckError(f"cell {cell_name} has no MOS device (no Activ is crossed by GatPoly)")
    tap_region = activ.not_overlapping(gate)
    pmos_devices = activ.overlapping(gate).overlapping(nwell)

    # only a polygon with a hole can close around a device, which keeps a cell of thousands of
    # units from testing every tap and every piece of Metal1 against every unit
    holed_taps = [tap for tap in tap_region.each() if tap.holes() > 0]
    holed_metals = [metal for metal in metal1.each() if metal.holes() > 0]

    def around(candidates, device):
        box = device.bbox()
        return [polygon for polygon in candidates if box.inside(polygon.bbox())]

    nets = Nets(layout, cell)
    result = Result(NAME)
    figures = {}
    for device in devices:
        pmos = not pmos_devices.interacting(pya.Region(device)).is_empty()
        kind, rail, wanted_implant = ("PMOS", prail, "n+") if pmos else ("NMOS", nrail, "p+")

        # closed rings
        ring_activ, activ_hole = innermost_ring(around(holed_taps, device), device)
        over = pya.Region(ring_activ) if ring_activ is not None else tap_region
        ring_metal, metal_hole = innermost_ring(
            [metal for metal in around(holed_metals, device) if not pya.Region(metal).overlapping(over).is_empty()],
            device)

        # an open ring still gets its figures from the pieces that are drawn
        if ring_activ is not None:
            ring_taps = pya.Region(ring_activ)
        elif ring_metal is not None:
            ring_taps = tap_region.overlapping(pya.Region(ring_metal))
        else:
            ring_taps = pya.Region()
        if ring_metal is not None:
            ring_metals = [ring_metal]
        else:
            ring_metals = list(metal1.overlapping(ring_taps).each())
        metal_region = pya.Region()
        for metal in ring_metals:
            metal_region.insert(metal)

        # figures, once for each ring that units share
        hole = activ_hole if activ_hole is not None else metal_hole
        inner = hole.bbox() if hole is not None else device.bbox()
        key = (str(ring_activ), str(ring_metal), str(inner)) if ring_activ is not None and ring_metal is not None else None
        if key is None or key not in figures:
            joined = cont.inside(ring_taps).inside(metal_region)
            found = (count_sides(joined, inner), nets.name(ring_metals), implant_of(ring_taps, psd, nwell))
            if key is not None:
                figures[key] = found
        else:
            found = figures[key]
        contacts, net, implant = found

        problems = []
        open_parts = [name for name, ring in (("Activ", ring_activ), ("Metal1", ring_metal)) if ring is None]
        closed = "yes" if not open_parts else "no (" + " and ".join(open_parts) + " open)"
        if open_parts:
            problems.append("ring open")
        bare = [side for side in SIDES if contacts[side] == 0]
        if bare:
            problems.append("no contacts on " + " ".join(bare))
        # a PMOS in a well of its own has its ring on its own source
        if pmos and net != rail and ring_metals:
            strips = list(metal1.overlapping(pya.Region(device)).each())
            ring_nets = nets.ids(ring_metals)
            if len(ring_nets) == 1 and ring_nets <= nets.ids(strips):
                net = "own diffusion"
        if net != rail and net != "own diffusion":
            problems.append(f"rail {net} not {rail}")
        if implant != wanted_implant:
            problems.append(f"implant {implant} not {wanted_implant}")

        counts = " ".join(str(contacts[side]) for side in SIDES)
        verdict = "pass" if not problems else "fail: " + ", ".join(problems)
        result.report(f"{kind} at {where(layout, device.bbox())}: ring closed {closed}, "
                      f"contacts {counts} (left right bottom top), rail {net}, implant {implant}, {verdict}",
                      ok=not problems)
    return result


def command_line_options():
    if "gds" in globals():
        return {key: globals().get(key) for key in OPTIONS}
    pairs = (argument.split("=", 1) for argument in sys.argv[1:] if "=" in argument)
    return {key: value for key, value in pairs if key in OPTIONS}


# klayout -r runs this file as __main__ with the -rd variables as globals; an import runs nothing
if "gds" in globals() or __name__ == "__main__":
    main(NAME, check, command_line_options())
