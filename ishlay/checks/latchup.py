"""Every part of an N+ area outside a well must lie within 20 um of a substrate tie (LU.b)."""
import math
import sys

import klayout.db as kdb

from ishlay.checks.common import load, main as run_check, region as _region

ACTIV, PSD, NSD_BLOCK, NWELL, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (6, 0)
TIE_DISTANCE_NM = 20000
CIRCLE_POINTS = 64  # reach polygon inscribed in the 20 um circle, so the check errs by at most 0.05 um, on the safe side


def reach(distance):
    points = [kdb.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def check(path, cell_name=None, distance=TIE_DISTANCE_NM):
    layout, cell = load(path, cell_name)
    activ, psd, nwell = _region(layout, cell, ACTIV), _region(layout, cell, PSD), _region(layout, cell, NWELL)
    nsd_block, cont = _region(layout, cell, NSD_BLOCK), _region(layout, cell, CONT)

    # N+ as the kit's deck derives it, and only contacted ptap counts as a tie
    n_plus = (activ - (psd + nsd_block)) - nwell
    ptap = ((activ & psd) - nwell).merged()
    ties = ptap.interacting(cont)

    facts = {"n_plus_shapes": n_plus.count(), "ties": ties.count()}
    if n_plus.is_empty():
        return [], facts
    if ties.is_empty():
        return [f"{n_plus.count()} N+ areas and no contacted substrate tie"], facts
    covered = ties.minkowski_sum(reach(distance)).merged()
    far = (n_plus - covered).merged()
    if far.is_empty():
        return [], facts
    box = far.bbox()
    facts["far_area_um2"] = round(far.area() * layout.dbu ** 2, 4)
    return [f"{far.count()} parts of N+ lie more than {distance / 1000:g} um from a substrate tie, "
            f"within ({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}; "
            f"{box.right * layout.dbu:g}, {box.top * layout.dbu:g}) um"], facts


def main(argv=None):
    return run_check("latch-up", check, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
