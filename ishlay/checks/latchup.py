import math
import sys

import klayout.db as kdb

from ishlay.checks.common import layer, load, main as run_check, nm_to_dbu, region as _region, technology

DESCRIPTION = "Every part of an N+ area outside a well must lie within the kit's LU.b distance of a substrate tie."

# The reach is a polygon inside the circle. With 256 sides it falls short of a 20 um circle by at most 1.6 nm,
# and every vertex is truncated towards the centre, which adds at most 1.5 database units.
CIRCLE_POINTS = 256


def reach(radius):
    """Polygon of CIRCLE_POINTS vertices, each on or inside the circle of the given radius (database units)."""
    points = [kdb.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def _ptap_and_contacts(layout, cell):
    activ, psd, nwell = (_region(layout, cell, layer(name)) for name in ("Activ", "pSD", "NWell"))
    cont, metal1 = _region(layout, cell, layer("Cont")), _region(layout, cell, layer("Metal1"))
    return ((activ & psd) - nwell).merged(), cont.inside(metal1)


def ties(layout, cell):
    """ptap areas with a contact wholly inside them and Metal1 over that contact."""
    ptap, contacts = _ptap_and_contacts(layout, cell)
    return ptap.interacting(contacts.inside(ptap))


def partial_contacts(layout, cell):
    """Contacts under Metal1 that overlap a ptap without lying wholly inside it."""
    # Part of such a contact lies off the Activ, where it breaks Cnt.c, or off the pSD or in an NWell. The kit's
    # deck misses Cnt.c on a contact that straddles the Activ edge, so the check refuses it as a tie, on the safe side.
    ptap, contacts = _ptap_and_contacts(layout, cell)
    return contacts.overlapping(ptap).not_inside(ptap)


def check(path, cell_name=None, placed=(), no_n_plus=False):
    layout, cell = load(path, cell_name, placed)
    distance_nm = technology()["device"]["latchup_tie_distance"]
    activ, psd, nwell = (_region(layout, cell, layer(name)) for name in ("Activ", "pSD", "NWell"))
    nsd_block = _region(layout, cell, layer("nSD", "block"))

    # N+ as the kit's deck derives it
    n_plus = (activ - (psd + nsd_block)) - nwell
    tied = ties(layout, cell)
    partial = partial_contacts(layout, cell).count()
    facts = {"n_plus_shapes": n_plus.count(), "ties": tied.count(), "partial_contacts": partial}
    note = f", and {partial} contacts only partly on a ptap are not counted as ties" if partial else ""
    if n_plus.is_empty():
        if no_n_plus:
            return [], facts
        return ["no N+ area in the layout, so nothing is judged (a cell without N+ says --no-n-plus)"], facts
    if tied.is_empty():
        return [f"{n_plus.count()} N+ areas and no substrate tie (a contact inside a ptap, under Metal1){note}"], facts
    covered = tied.minkowski_sum(reach(nm_to_dbu(layout, distance_nm))).merged()
    far = (n_plus - covered).merged()
    if far.is_empty():
        return [], facts
    box = far.bbox()
    facts["far_area_um2"] = round(far.area() * layout.dbu ** 2, 6)
    return [f"{far.count()} parts of N+ lie more than {distance_nm / 1000:g} um from a substrate tie, "
            f"within ({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}; "
            f"{box.right * layout.dbu:g}, {box.top * layout.dbu:g}) um{note}"], facts


def main(argv=None):
    return run_check("latch-up", check, DESCRIPTION, argv,
                     options=[("--no-n-plus", "no_n_plus", "the cell has no N+ area, and that passes")])


if __name__ == "__main__":
    sys.exit(main())
