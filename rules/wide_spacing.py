import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common
from common import CheckError, Result, pya

NAME = "wide_spacing"

# a line wider than width_um, beside a parallel run longer than run_um, keeps space_um
Rule = namedtuple("Rule", "name space_um width_um run_um")

LOWER_METAL = [Rule("Mn.e", 0.24, 0.39, 1.0), Rule("Mn.f", 0.60, 10.0, 10.0)]
RULES = {
    "Metal1": [Rule("M1.e", 0.22, 0.30, 1.0), Rule("M1.f", 0.60, 10.0, 10.0)],
    "Metal2": LOWER_METAL,
    "Metal3": LOWER_METAL,
    "Metal4": LOWER_METAL,
    "Metal5": LOWER_METAL,
    "TopMetal2": [Rule("TM2.bR", 5.0, 5.0, 50.0)],
}
DEFAULT_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# spaces up to this far beyond the largest limit of a layer are measured and reported
WINDOW_UM = 1.0

Space = namedtuple("Space", "margin gap limit rule run box")
Figure = namedtuple("Figure", "margin space limit rule run point")


def chosen_layers(options):
    text = options.get("layers")
    if text is None:
        return list(DEFAULT_LAYERS)
    names = [name.strip() for name in str(text).split(",")]
    if any(not name for name in names):
        raise CheckError(f"layers={text} is not a comma-separated list of layer names")
    for name in names:
        if name not in RULES:
            known = ", ".join(RULES)
            raise CheckError(f"no wide-line spacing rule for {name} (known: {known})")
    return names


def wide_part(metal, width):
    # square corners (mode 2) keep Manhattan rectangles exact through the opening, and a line
    # exactly as wide as the threshold shrinks to nothing, as the strict rule wants
    half = width // 2
    return metal.sized(-half, 2).sized(half, 2) & metal


def longest_run(edge, wide):
    pieces = pya.Edges(edge) & wide
    pieces.merge()
    return max(pieces.each(), key=lambda piece: piece.length(), default=None)


def run_box(pair, piece):
    # the gap beside the wide run, so that the place named is along the wide part of the line
    box = pair.bbox()
    if piece.dx() == 0:
        return pya.Box(box.left, piece.bbox().bottom, box.right, piece.bbox().top)
    if piece.dy() == 0:
        return pya.Box(piece.bbox().left, box.bottom, piece.bbox().right, box.top)
    return box


def spaces(layout, metal, rules):
    dbu = layout.dbu
    measured = []
    for rule in rules:
        width = round(rule.width_um / dbu)
        if width % 2:
            raise CheckError(f"{rule.name} width {rule.width_um} um is an odd number of database units")
        measured.append((rule, round(rule.space_um / dbu), round(rule.run_um / dbu), wide_part(metal, width)))

    reach = max(limit for _, limit, _, _ in measured) + round(WINDOW_UM / dbu)
    pairs = metal.space_check(reach, False, pya.Region.Projection)

    found = []
    for pair in pairs.each():
        applied = None
        for rule, limit, run_limit, wide in measured:
            pieces = [longest_run(edge, wide) for edge in (pair.first, pair.second)]
            pieces = [piece for piece in pieces if piece is not None]
            if not pieces:
                continue
            piece = max(pieces, key=lambda piece: piece.length())
            if piece.length() > run_limit and (applied is None or limit > applied[1]):
                applied = (rule, limit, piece)
        if applied is None:
            continue

        rule, limit, piece = applied
        gap = pair.distance()
        found.append(Space(gap - limit, gap, limit, rule.name, piece.length(), run_box(pair, piece)))
    return found


def least(found):
    # ties are broken by place so that the drawing order never changes the report
    return min(found, key=lambda space: (space.margin, space.box.left, space.box.bottom, space.box.right, space.box.top))


def figure(layout, space):
    def um(value):
        return round(common.um(layout, value), 6)

    center = space.box.center()
    point = (um(center.x), um(center.y))
    return Figure(um(space.margin), um(space.gap), um(space.limit), space.rule, um(space.run), point)


def describe(layer, worst, where):
    return (
        f"{layer}: least margin {worst.margin:+.3f} um ({worst.rule}, space {worst.space:.3f} um, "
        f"limit {worst.limit:.3f} um, run {worst.run:.3f} um) at {where}"
    )


def check(gds, cell_name, options):
    layers = chosen_layers(options)
    layout, cell = common.load(gds, cell_name)

    # a cell without Metal1 is taken as the wrong cell or layer map, whatever layers were chosen
    common.need(layout, cell, ["Metal1"])

    result = Result(NAME)
    result.layers = {}
    result.least = None
    for layer in layers:
        metal = common.region(layout, cell, layer)
        if metal.is_empty():
            result.layers[layer] = "not drawn"
            result.report(f"{layer}: not drawn")
            continue

        found = spaces(layout, metal, RULES[layer])
        if not found:
            result.layers[layer] = None
            reach = max(rule.space_um for rule in RULES[layer]) + WINDOW_UM
            result.report(f"{layer}: no space beside a wide line below {reach:.3f} um")
            continue

        worst = least(found)
        violations = sum(1 for space in found if space.margin < 0)
        result.layers[layer] = figure(layout, worst)
        line = describe(layer, result.layers[layer], common.where(layout, worst.box))
        if violations:
            line += f", {violations} below the limit"
        result.report(line, ok=violations == 0)
        if result.least is None or worst.margin < result.least[1].margin:
            result.least = (layer, worst)

    if result.least is None:
        result.report(f"overall: no space beside a wide line within {WINDOW_UM:.3f} um of its limit")
    else:
        layer, worst = result.least
        result.least = (layer, figure(layout, worst))
        result.report(
            f"overall: least margin {common.um(layout, worst.margin):+.3f} um on {layer} "
            f"at {common.where(layout, worst.box)}",
            ok=worst.margin >= 0,
        )
    return result


if __name__ == "__main__" or "gds" in globals():
    options = {key: globals()[key] for key in ("gds", "cell", "layers") if key in globals()}
    common.main(NAME, check, options)
