from pathlib import Path

import numpy as np
from laygo2.object.grid import CircularMapping
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from ishlay.layout import pcell

VMIM = "129/0"
PLATES = {"bottom": "Metal5", "top": "TopMetal1"}


def variant(w_um, l_um):
    """(PCell, parameters, cell name) of the kit's cmim with a w x l MIM (um)."""
    return "cmim", {"w": f"{w_um:g}u", "l": f"{l_um:g}u"}, f"cmim_w{round(w_um * 1000)}_l{round(l_um * 1000)}"


def device(w_um, l_um, out_dir):
    """The kit's cmim with a w x l MIM (um), checked, with its two plates under "plates"."""
    w_nm, l_nm = round(w_um * 1000), round(l_um * 1000)
    name, values, cell = variant(w_um, l_um)
    meta = pcell.generate(name, values, cell, out_dir)

    mims = meta["areas"]["MIM"]
    if len(mims) != 1 or not mims[0]["rectangle"]:
        raise pcell.PCellError(f"{cell}: expected one MIM rectangle, found {len(mims)} MIM areas")
    (x0, y0), (x1, y1) = mims[0]["xy"]
    if (x1 - x0, y1 - y0) != (w_nm, l_nm):
        raise pcell.PCellError(f"{cell}: MIM of {x1 - x0} x {y1 - y0} nm drawn for {w_nm} x {l_nm} nm")

    # the PCell labels no pins, so its plates are the one Metal5 area round the MIM and the one TopMetal1 area on it
    plates = {}
    for plate, layer in PLATES.items():
        found = meta["areas"][layer]
        if len(found) != 1 or not found[0]["rectangle"]:
            raise pcell.PCellError(f"{cell}: expected one {layer} rectangle, found {len(found)} {layer} areas")
        plates[plate] = found[0]["xy"]
    (bx0, by0), (bx1, by1) = plates["bottom"]
    (tx0, ty0), (tx1, ty1) = plates["top"]
    if not (bx0 < x0 and by0 < y0 and x1 < bx1 and y1 < by1):
        raise pcell.PCellError(f"{cell}: the Metal5 plate does not enclose the MIM")
    # the TopMetal1 plate follows the Vmim cuts and can stand up to 60 nm out of the MIM
    if not (bx0 < tx0 < (x0 + x1) / 2 < tx1 < bx1 and by0 < ty0 < (y0 + y1) / 2 < ty1 < by1):
        raise pcell.PCellError(f"{cell}: the TopMetal1 plate does not lie over the MIM")
    if meta["shape_counts"].get(VMIM, 0) == 0:
        raise pcell.PCellError(f"{cell}: no Vmim joins the TopMetal1 plate to the MIM")
    meta["mim"] = mims[0]["xy"]
    meta["plates"] = plates
    meta["gds"] = str(Path(out_dir) / f"{cell}.gds")
    return meta


def template(meta):
    """A laygo2 native template of a unit, with its plates as the pins bottom (Metal5) and top (TopMetal1)."""
    pins = {plate: Pin(xy=np.array(meta["plates"][plate]), layer=[layer, "pin"], netname=plate)
            for plate, layer in PLATES.items()}
    return NativeInstanceTemplate(libname=meta["lib"], cellname=meta["cell"], bbox=np.array(meta["bbox"]), pins=pins)


def plane(grid, direction, width):
    """A copy of a routing grid that draws lines width nm wide on the layer of one direction, both ways.

    The lines run on that layer's tracks in its own direction and on tracks of the same pitch across it. Their ends
    reach half a width beyond the end points, so that a line ending on another meets it flush."""
    layers = grid.copy()
    if direction == "vertical":
        layers.hgrid, layers.hlayer, layers.pin_hlayer = grid.vgrid.copy(), grid.vlayer.copy(), grid.pin_vlayer.copy()
    else:
        layers.vgrid, layers.vlayer, layers.pin_vlayer = grid.hgrid.copy(), grid.hlayer.copy(), grid.pin_hlayer.copy()
    layers.vwidth = layers.hwidth = CircularMapping([width])
    layers.vextension = layers.hextension = CircularMapping([width // 2])
    layers.vextension0 = layers.hextension0 = CircularMapping([width // 2])
    return layers
