import sys

import klayout.db as kdb

from ishlay import techfile
from ishlay.checks.common import LayoutError, layer, load, main as run_check, nm_to_dbu, region as _region, technology

DESCRIPTION = "Checks the larger space that the kit asks for beside wide metal lines."

# Every coordinate is scaled up by SCALE before the wide parts are found, so that half a threshold is whole and
# a slanted line a fraction of a database unit past its threshold does not vanish on the grid.
SCALE = 8

# Shrinking and growing moves a slanted edge by a unit or so, so an edge of the wide part counts as lying along a
# line's edge when it is within two units of it.
SLACK = 2


# MEASURES
def _wide_part(region, width):
    # Shrinking by half the threshold removes every part of width up to the threshold, so only strictly wider
    # parts grow back.
    half = width // 2
    return region.sized(-half).sized(half)


def _along(edge, point):
    return ((point.x - edge.p1.x) * edge.dx() + (point.y - edge.p1.y) * edge.dy()) / edge.length()


def _stretches(edge, wide_edges):
    """Intervals of the edge, as distances from its start, that run along an edge of the wide part."""
    # An edge of the wide part counts where both its ends lie within SLACK of the edge's line. It is projected
    # onto the edge rather than grown, because growing would also lengthen it into a narrow arm in line with it.
    near = wide_edges.interacting(kdb.Region(edge.bbox().enlarged(SLACK, SLACK)))
    intervals = []
    for part in near.each():
        if max(abs(edge.distance(part.p1)), abs(edge.distance(part.p2))) > SLACK:
            continue
        low, high = sorted((_along(edge, part.p1), _along(edge, part.p2)))
        low, high = max(low, 0.0), min(high, edge.length())
        if high > low:
            intervals.append([low, high])

    # pieces that touch are one stretch
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def _wide_run(pair, wide_edges):
    best = 0.0

    # wide stretch of either edge beside the other edge
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        if edge.length() == 0:
            continue
        beside = sorted((_along(edge, other.p1), _along(edge, other.p2)))
        for low, high in _stretches(edge, wide_edges):
            best = max(best, min(high, beside[1]) - max(low, beside[0]))
    return best


def violations(region, width, run, space):
    """(space, centre) of each edge pair closer than space beside a part wider than width over a run above run.

    Limits, spaces and centres are in database units.
    """
    scaled = region.transformed(kdb.ICplxTrans(float(SCALE)))
    wide = _wide_part(scaled, SCALE * width)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    # Projection metrics measure only edges that face each other, which is what a parallel run means.
    pairs = scaled.space_check(SCALE * space, False, kdb.Region.Projection)
    found = []
    for pair in pairs.each():
        if _wide_run(pair, wide_edges) > SCALE * run:
            centre = pair.bbox().center()
            found.append((pair.distance() / SCALE, kdb.DPoint(centre.x / SCALE, centre.y / SCALE)))
    return found


# CHECK
def check(path, cell_name=None, placed=()):
    """Returns (problems, facts); the layout passes when problems is empty."""
    layout, cell = load(path, cell_name, placed)
    dbu = layout.dbu
    rules = techfile.wide_space_rules(technology())

    def to_dbu(value_nm):
        value = nm_to_dbu(layout, value_nm)
        if abs(value - round(value)) > 1e-6:
            raise LayoutError(f"{path}: {value_nm} nm is no whole number of database units of {dbu} um")
        return int(round(value))

    # one region per layer
    regions = {rule["layer"]: _region(layout, cell, layer(rule["layer"])) for rule in rules}
    present = sum(not region.is_empty() for region in regions.values())
    facts = {"layers": present, "violations": 0}
    if present == 0:
        return [f"none of the layers {', '.join(regions)} is in the layout, so nothing is judged"], facts

    problems = []
    for rule in rules:
        width, run, space = (rule[key] for key in ("width", "run", "space"))
        found = violations(regions[rule["layer"]], to_dbu(width), to_dbu(run), to_dbu(space))
        if not found:
            continue

        # closest place reported
        distance, centre = min(found, key=lambda item: (item[0], item[1].x, item[1].y))
        smallest = round(distance * dbu, 4)
        facts["violations"] += len(found)
        facts["smallest"] = min(facts.get("smallest", smallest), smallest)
        where = kdb.DPoint(centre.x * dbu, centre.y * dbu)
        problems.append(f"{rule['layer']} ({rule['name']}): {len(found)} spaces below {space / 1000:g} um beside "
                        f"lines wider than {width / 1000:g} um over runs above {run / 1000:g} um, "
                        f"smallest {smallest:g} um at {where}")
    return problems, facts


def main(argv=None):
    return run_check("wide space", check, DESCRIPTION, argv)


if __name__ == "__main__":
    sys.exit(main())
