from pathlib import Path
from typing import NamedTuple

import numpy as np
from laygo2.object.physical import Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

from ishlay.layout import pcell

ENDS = ("bottom", "top")


class Segment(NamedTuple):
    instance: object  # the placed laygo2 Instance
    bottom: Pin       # Metal1 area of the lower end, .xy in design coordinates (nm)
    top: Pin          # Metal1 area of the upper end


KINDS = ("rppd", "rhigh")  # the kit's poly resistors drawn as one straight PolyRes body between two Metal1 ends


def variant(w_um, l_um, kind="rppd"):
    """(PCell, parameters, cell name) of the kit's rppd, or rhigh, with a w x l body (um)."""
    if kind not in KINDS:
        raise pcell.PCellError(f"no poly resistor {kind!r}; one of {', '.join(KINDS)}")
    return kind, {"w": f"{w_um:g}u", "l": f"{l_um:g}u"}, f"{kind}_w{round(w_um * 1000)}_l{round(l_um * 1000)}"


def device(w_um, l_um, out_dir, kind="rppd"):
    """The kit's rppd, or rhigh, with a w x l body (um), checked, with the Metal1 areas of its two ends under
    "ends"."""
    w_nm, l_nm = round(w_um * 1000), round(l_um * 1000)
    name, values, cell = variant(w_um, l_um, kind)
    meta = pcell.generate(name, values, cell, out_dir)

    bodies = meta["areas"]["PolyRes"]
    if len(bodies) != 1:
        raise pcell.PCellError(f"{cell}: expected one PolyRes body, found {len(bodies)}")
    (x0, y0), (x1, y1) = bodies[0]["xy"]
    if (x1 - x0, y1 - y0) != (w_nm, l_nm):
        raise pcell.PCellError(f"{cell}: body of {x1 - x0} x {y1 - y0} nm drawn for {w_nm} x {l_nm} nm")

    # the PCell labels no pins, so its ends are the Metal1 rectangles below and above the body
    ends = sorted(meta["areas"]["Metal1"], key=lambda area: area["xy"][0][1])
    if (len(ends) != 2 or not all(area["rectangle"] for area in ends)
            or ends[0]["xy"][1][1] > y0 or ends[1]["xy"][0][1] < y1):
        raise pcell.PCellError(f"{cell}: expected one Metal1 rectangle below the body and one above it")
    meta["ends"] = {"bottom": ends[0]["xy"], "top": ends[1]["xy"]}
    meta["gds"] = str(Path(out_dir) / f"{cell}.gds")
    return meta


def template(meta):
    """A laygo2 native template of a segment, with its ends as the Metal1 pins bottom and top."""
    pins = {end: Pin(xy=np.array(meta["ends"][end]), layer=["Metal1", "pin"], netname=end) for end in ENDS}
    return NativeInstanceTemplate(libname=meta["lib"], cellname=meta["cell"], bbox=np.array(meta["bbox"]), pins=pins)


def place_row(design, grid, meta, count, mn=(0, 0), gap=0, name="R"):
    """Places count segments left to right on a placement grid, the first at mn, each gap nm beside the one before."""
    step = grid.mn([gap, 0])[0]
    if step is None:
        raise ValueError(f"segment gap of {gap} nm is not on the placement grid")
    master = template(meta)
    segments = []
    for i in range(count):
        instance = master.generate(name=f"{name}{i}")
        at = np.asarray(mn) if not segments else grid.mn.bottom_right(segments[-1].instance) + np.array([step, 0])
        design.place(inst=instance, grid=grid, mn=at)
        segments.append(Segment(instance, instance.pins["bottom"], instance.pins["top"]))
    return segments


# END CONTACTS

def via_half(grid):
    return int(grid.viamap[0, 0].bbox()[1][0])


def columns(grid, end, count=None):
    """Every other vertical track of a routing grid whose via lies wholly over the end, the count nearest its centre.

    Vias on neighbouring tracks of the project's grids are not legal, because their pads come closer than the
    metal space."""
    half = via_half(grid)
    (x0, _), (x1, _) = np.sort(np.asarray(end.xy), axis=0)
    first, last = grid.vgrid >= x0 + half, grid.vgrid <= x1 - half
    found = list(range(first, last + 1, 2))
    if count is None:
        return found
    if len(found) < count:
        raise ValueError(f"{end.name or 'end'}: room for {len(found)} vias, {count} asked for")
    centre = (x0 + x1) / 2
    return sorted(sorted(found, key=lambda m: abs(grid.x[m] - centre))[:count])


def track(grid, end):
    """The horizontal track of a routing grid nearest the centre of the end."""
    return int(grid.mn.center(end)[1])


def cover(grid, end, at_columns, at_track):
    """A Metal1 rectangle over the end and the pads of its vias, or None when the pads lie on the end.

    A track rarely passes through the centre of both ends, and a pad that stands out of an end leaves notches
    narrower than the Metal1 space between neighbouring pads."""
    half = via_half(grid)
    box = np.sort(np.asarray(end.xy), axis=0)
    y = grid.y[at_track]
    low = min(box[0][1], y - half)
    high = max(box[1][1], y + half)
    left = min(box[0][0], grid.x[at_columns[0]] - half)
    right = max(box[1][0], grid.x[at_columns[-1]] + half)
    if [[left, low], [right, high]] == box.tolist():
        return None
    return Rect(xy=np.array([[left, low], [right, high]]), layer=["Metal1", "drawing"])
