import sys

import klayout.db as kdb

from ishlay.checks.common import LayoutError, layer, load, main as run_check, region as _region

DESCRIPTION = ("Finds the closed ptap guard ring of a layout and checks that it encloses every device, and that each "
               "required ring encloses the devices of its cell and no other.")
EVERY_DEVICE = "*"

# Markers of the kit's device PCells that the project uses: npn13G2 (emitter window and TRANS), MOS
# gates on Activ, rppd, rhigh and rsil bodies (PolyRes, and RES for rsil), cap_cmim plates (MIM).
DEVICE_LAYERS = ("EmWind", "TRANS", "PolyRes", "RES", "MIM")


def _hull(polygon):
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))


def _labels(layout, cell, name):
    # the kit's LVS reads Metal1 labels from the text purpose only
    points = []
    index = layout.find_layer(*layer("Metal1", "text"))
    if index is None:
        return points
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text() and shapes.shape().text.string == name:
            text = shapes.shape().text.transformed(shapes.trans())
            points.append(kdb.Point(text.x, text.y))
        shapes.next()
    return points


def devices(layout, cell, select=None):
    """Device shapes of the cell; select narrows the cells read, as in common.region."""
    activ = _region(layout, cell, layer("Activ"), select)
    found = _region(layout, cell, layer("GatPoly"), select) & activ
    for name in DEVICE_LAYERS:
        found += _region(layout, cell, layer(name), select)
    return found.merged()


def rings(layout, cell):
    """Every closed ptap with a closed, contacted Metal1 loop over it that goes round the ptap's hole."""
    activ, psd, nwell = (_region(layout, cell, layer(name)) for name in ("Activ", "pSD", "NWell"))
    cont, metal1 = _region(layout, cell, layer("Cont")), _region(layout, cell, layer("Metal1"))
    ptap = ((activ & psd) - nwell).merged()
    found = []
    for polygon in ptap.each():
        if polygon.holes() == 0:
            continue
        strip = kdb.Region(polygon)
        inside = _hull(polygon) - strip

        # any closed loop of Metal1 over the ptap with contacts under it
        for loop in (strip & metal1).merged().each():
            if loop.holes() == 0 or not (inside - _hull(loop)).is_empty():
                continue
            contacts = cont.inside(kdb.Region(loop)).count()
            if contacts == 0:
                continue
            net = metal1.interacting(kdb.Region(loop))
            found.append({"inside": inside, "contacts": contacts, "metal": net})
    return found


def _labelled(ring, points):
    return any(not ring["metal"].interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()
               for p in points)


# REQUIRED RINGS
def requirements(texts):
    """(name, cell) of each NAME=CELL text."""
    found = []
    for text in texts:
        name, sign, cell_name = (part.strip() for part in text.partition("="))
        if not sign or not name or not cell_name:
            raise LayoutError(f"requirement {text!r} is not NAME=CELL")
        if name in (known for known, _ in found):
            raise LayoutError(f"requirement {name} is given twice")
        found.append((name, cell_name))
    return found


def placed_devices(layout, cell, cell_name, path):
    """Device shapes that lie in placements of the named cell, and those outside them."""
    if cell_name == EVERY_DEVICE:
        return devices(layout, cell), kdb.Region()
    target = layout.cell(cell_name)
    if target is None or target.cell_index() not in cell.called_cells():
        raise LayoutError(f"{path}: no cell {cell_name} is placed in {cell.name}")

    # The iterator reads the target and everything below it, and leaves out the rest of the top.
    def within(shapes):
        shapes.unselect_cells([cell.cell_index()])
        shapes.select_cells([target.cell_index()])

    inside = devices(layout, cell, within)
    beside = devices(layout, cell, lambda shapes: shapes.unselect_cells([target.cell_index()]))
    # a gate of polysilicon inside the placement over Activ outside it belongs to neither, so it counts as outside
    outside = (beside + (devices(layout, cell) - inside)).merged()
    return inside, outside


def _innermost(found):
    def rank(ring):
        box = ring["inside"].bbox()
        return ring["inside"].area(), box.left, box.bottom, box.right, box.top, ring["contacts"]

    return min(found, key=rank)


def _um(layout, box):
    return f"{box.to_dtype(layout.dbu)} um"


def own_ring(layout, found, name, cell_name, inside, outside):
    """(ring, problem) of one requirement; ring is None when it is not met."""
    title = f"no ring of its own around {name} ({cell_name})"
    if inside.is_empty():
        return None, f"{title}: its placements hold no device shape, so no ring is judged"
    enclosing = [ring for ring in found if (inside - ring["inside"]).is_empty()]
    if not enclosing:
        return None, (f"{title}: no closed ptap ring encloses all of its {inside.count()} device shapes "
                      f"within {_um(layout, inside.bbox())}")
    own = [ring for ring in enclosing if outside.overlapping(ring["inside"]).is_empty()]
    if own:
        return _innermost(own), None
    nearest = _innermost(enclosing)
    others = outside.overlapping(nearest["inside"])
    first = min((polygon.bbox() for polygon in others.each()), key=lambda box: (box.left, box.bottom))
    return None, (f"{title}: the innermost ring around it, inside {_um(layout, nearest['inside'].bbox())}, also "
                  f"encloses {others.count()} other device shapes, first at {first.center().to_dtype(layout.dbu)} um")


# CHECK
def check(path, cell_name=None, net="VSS", placed=(), no_devices=False, require=()):
    """Returns (problems, facts); the layout passes when problems is empty.

    require holds NAME=CELL texts, each asking for a ring of its own around the placements of CELL.
    """
    wanted = requirements(require)
    layout, cell = load(path, cell_name, placed)
    split = {name: placed_devices(layout, cell, target, path) for name, target in wanted}
    marked = devices(layout, cell)
    found = rings(layout, cell)
    points = _labels(layout, cell, net)
    problems, facts = [], {"rings": len(found), "devices": marked.count()}
    if marked.is_empty() and not no_devices:
        problems.append("no device in the layout, so the ring encloses nothing (a ring alone says --no-devices)")

    # required rings
    for name, target in wanted:
        ring, problem = own_ring(layout, found, name, target, *split[name])
        if ring:
            facts[f"{name} ({target}) in ring"] = _um(layout, ring["inside"].bbox())
        else:
            problems.append(problem)

    if not found:
        problems.append("no closed ptap ring under closed Metal1 with contacts")
        return problems, facts

    # a ring that encloses every device and carries the label passes, else the nearest miss is reported
    def judged(ring):
        outside = marked - ring["inside"]
        return outside, _labelled(ring, points)

    def rank(ring):
        outside, labelled = judged(ring)
        return (not outside.is_empty(), not labelled, -ring["inside"].area(), ring["contacts"])

    best = min(found, key=rank)
    outside, labelled = judged(best)
    facts.update(contacts=best["contacts"], inner_box=str(best["inside"].bbox()))
    if not outside.is_empty():
        problems.append(f"{outside.count()} device shapes lie outside the ring or on it, "
                        f"first at {outside.bbox().center()}")
    if not labelled:
        problems.append(f"no {net} label on the ring's Metal1")
    return problems, facts


def main(argv=None):
    return run_check("ring check", check, DESCRIPTION, argv,
                     options=[("--no-devices", "no_devices", "the layout is a ring alone, with no device")],
                     repeated=[("--require", "require", "NAME=CELL",
                                "a ring of its own around every device in placements of CELL (at any depth) and "
                                f"around no other device; CELL {EVERY_DEVICE} means every device")])


if __name__ == "__main__":
    sys.exit(main())
