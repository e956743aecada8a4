import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import common
from common import CheckError, Result, pya

NAME = "latchup_lub"
LIMIT_UM = 20.0
DISK_VERTICES = 256


def disk(radius):
    # vertices sit on the circle and on both axes, so axis distances are exact and a
    # diagonal reads at most radius * (1 - cos(pi / 256)) long (1.5 nm at 20 um)
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        points.append(pya.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return pya.Polygon(points)


def reach(ties, radius):
    # the Minkowski sum with the disk, built as the ties, a band along every edge and a disk on
    # every vertex; Region.minkowski_sum gives the same region about 30 times slower
    circle = disk(radius)
    parts = pya.Region()
    parts.insert(ties)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            normal = pya.Vector(round(-edge.dy() * radius / length), round(edge.dx() * radius / length))
            parts.insert(pya.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
            parts.insert(circle.moved(edge.p1.x, edge.p1.y))
    parts.merge()
    return parts


def uncovered(n_plus, ties, radius):
    return n_plus - reach(ties, radius)


def n_plus_and_ties(layout, cell):
    active = common.need(layout, cell, ["Activ"])["Activ"]
    p_select = common.region(layout, cell, "pSD")
    well = common.region(layout, cell, "NWell")
    contacts = common.region(layout, cell, "Cont")

    outside_well = active - well
    n_plus = outside_well - p_select
    ties = (outside_well & p_select).overlapping(contacts)
    return n_plus, ties


def greatest_distance(n_plus, ties):
    """The greatest distance in dbu from a point of n_plus to the nearest tie, and the box where
    it is reached."""
    box = n_plus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_VERTICES)) + 2
    if not uncovered(n_plus, ties, high).is_empty():
        raise CheckError(f"N+ is not covered even at {high} dbu from the ties")

    # low is never enough, high always is
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    # two areas can be equally far to within a dbu; name one of them, the same in any drawing order
    farthest = [polygon.bbox() for polygon in uncovered(n_plus, ties, low).each()]
    return high, min(farthest, key=lambda box: (box.left, box.bottom, box.right, box.top))


def check(gds, cell_name, options):
    layout, cell = common.load(gds, cell_name)
    n_plus, ties = n_plus_and_ties(layout, cell)
    result = Result(NAME)
    result.limit = LIMIT_UM
    result.distance = None
    result.point = None

    if n_plus.is_empty():
        result.report(f"LU.b: no N+ area outside a well, nothing to tie (limit {LIMIT_UM:.3f} um)")
        return result

    if ties.is_empty():
        result.point = point(layout, n_plus.bbox())
        result.report(
            f"LU.b: N+ area outside a well but no substrate tie at all, "
            f"N+ at {common.where(layout, n_plus.bbox())}",
            ok=False,
        )
        return result

    distance, box = greatest_distance(n_plus, ties)
    result.distance = common.um(layout, distance)
    result.point = point(layout, box)
    result.report(
        f"LU.b: greatest distance from N+ outside a well to a substrate tie "
        f"{result.distance:.3f} um at {common.where(layout, box)}, limit {LIMIT_UM:.3f} um",
        ok=distance <= round(LIMIT_UM / layout.dbu),
    )
    return result


def point(layout, box):
    center = box.center()
    return (common.um(layout, center.x), common.um(layout, center.y))


if __name__ == "__main__" or "gds" in globals():
    common.main(NAME, check, {"gds": globals().get("gds"), "cell": globals().get("cell")})
