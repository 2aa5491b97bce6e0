"""Checks the larger space that the kit asks for beside wide metal lines."""
import sys

import klayout.db as kdb

from ishlay.checks.common import load, main as run_check, region as _region

# RULES
# widths, runs, spaces in um
RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


# MEASURES
def _wide_part(region, width):
    # Shrinking by half the threshold removes every part of width up to the threshold, so only strictly wider parts grow back.
    half = width // 2
    return region.sized(-half).sized(half)


def _run(part, other):
    # other edge projected onto part
    length = part.length()
    if length == 0:
        return 0.0

    def along(point):
        return ((point.x - part.p1.x) * part.dx() + (point.y - part.p1.y) * part.dy()) / length

    low, high = sorted((along(other.p1), along(other.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def _wide_run(pair, wide_edges):
    best = 0.0

    # wide stretch of either edge
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (kdb.Edges(edge) & wide_edges).each():
            best = max(best, _run(part, other))
    return best


def violations(region, width, run, space):
    """Edge pairs closer than space where a side belongs to a part wider than width over a run above run; all in dbu."""
    wide = _wide_part(region, width)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    # Projection metrics measure only edges that face each other, which is what a parallel run means.
    pairs = region.space_check(space, False, kdb.Region.Projection)
    return [pair for pair in pairs.each() if _wide_run(pair, wide_edges) > run]


# CHECK
def check(path, cell_name=None):
    """Returns (problems, facts); the layout passes when problems is empty."""
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    def to_dbu(value):
        return int(round(value / dbu))

    # one region per layer
    regions = {spec: _region(layout, cell, spec) for _, spec, *_ in RULES}
    problems = []
    facts = {"layers": sum(not region.is_empty() for region in regions.values()), "violations": 0}

    for name, spec, width, run, space in RULES:
        found = violations(regions[spec], to_dbu(width), to_dbu(run), to_dbu(space))
        if not found:
            continue

        # closest place reported
        closest = min(found, key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
        smallest = round(closest.distance() * dbu, 4)
        facts["violations"] += len(found)
        facts["smallest"] = min(facts.get("smallest", smallest), smallest)
        where = closest.bbox().center().to_dtype(dbu)
        problems.append(f"{name}: {len(found)} spaces below {space:g} um beside lines wider than {width:g} um "
                        f"over runs above {run:g} um, smallest {smallest:g} um at {where}")
    return problems, facts


def main(argv=None):
    return run_check("wide space", check, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
