"""Finds the closed ptap guard ring of a layout and checks that it encloses every device."""
import sys

import klayout.db as kdb

from ishlay.checks.common import load, main as run_check, region as _region

ACTIV, PSD, NWELL, CONT, METAL1 = (1, 0), (14, 0), (31, 0), (6, 0), (8, 0)
METAL1_LABELS = ((8, 25), (8, 2), (8, 1))
# device markers: emitter windows, MOS gates (GatPoly on Activ), poly resistors, MIM plates
EMWIND, GATPOLY, RES_MARK, MIM = (33, 0), (5, 0), (24, 0), (36, 0)


def _labels(layout, cell, name):
    points = []
    for spec in METAL1_LABELS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        it = cell.begin_shapes_rec(index)
        while not it.at_end():
            if it.shape().is_text() and it.shape().text.string == name:
                text = it.shape().text.transformed(it.trans())
                points.append(kdb.Point(text.x, text.y))
            it.next()
    return points


def _hull(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def check(path, cell_name=None, net="VSS"):
    """Returns (problems, facts); the layout passes when problems is empty."""
    layout, cell = load(path, cell_name)
    activ, psd, nwell = _region(layout, cell, ACTIV), _region(layout, cell, PSD), _region(layout, cell, NWELL)
    cont, metal1 = _region(layout, cell, CONT), _region(layout, cell, METAL1)
    ptap = (activ & psd) - nwell
    devices = (_region(layout, cell, EMWIND) + (_region(layout, cell, GATPOLY) & activ)
               + _region(layout, cell, RES_MARK) + _region(layout, cell, MIM)).merged()

    # A ring counts when the ptap and the Metal1 over it both close on themselves and carry contacts.
    rings = []
    for polygon in ptap.each():
        if polygon.holes() == 0:
            continue
        strip = kdb.Region(polygon)
        covered = (strip & metal1).merged()
        closed = [p for p in covered.each() if p.holes() > 0]
        if not closed:
            continue
        contacts = (cont & kdb.Region(closed[0])).count()
        if contacts == 0:
            continue
        inner = _hull(closed[0]) - kdb.Region(closed[0])
        rings.append((closed[0], inner, contacts))

    problems, facts = [], {"rings": len(rings), "devices": devices.count()}
    if not rings:
        problems.append("no closed ptap ring under closed Metal1 with contacts")
        return problems, facts

    # a ring around every device is judged first, else the largest
    def enclosed(ring):
        return (devices - ring[1]).is_empty()

    best = sorted(rings, key=lambda r: (not enclosed(r), -r[1].area()))[0]
    ring_polygon, inner, contacts = best
    facts.update(contacts=contacts, inner_box=str(inner.bbox()))
    outside = devices - inner
    if not outside.is_empty():
        problems.append(f"{outside.count()} device shapes lie outside the ring, first at {outside.bbox().center()}")
    labelled = [p for p in _labels(layout, cell, net) if kdb.Region(ring_polygon).interacting(
        kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count()]
    if not labelled:
        problems.append(f"no {net} label on the ring's Metal1")
    return problems, facts


def main(argv=None):
    return run_check("ring check", check, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
