# Run under `klayout -zz -r` with KLAYOUT_PATH on the kit's klayout folder.
# Variable requests: a JSON list of {lib, pcell, params (values as strings), cell, out, meta}, each drawn in turn.
import json
import sys

import pya

PIN_PURPOSE = 2
LABEL_LAYER = (63, 0)
AREA_LAYERS = {"Metal1": (8, 0), "PolyRes": (128, 0), "MIM": (36, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}


def fail(message):
    sys.stderr.write(f"pcell_gen: {message}\n")
    sys.exit(1)


def draw(lib, pcell, params, cell, out, meta):
    layout = pya.Layout()
    layout.technology_name = technology
    library = pya.Library.library_by_name(lib, technology)
    if library is None:
        fail(f"library {lib} not found for technology {technology}")
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        fail(f"no PCell {pcell} in {lib}")
    known = {p.name for p in declaration.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        fail(f"{pcell} has no parameters {unknown}")

    variant = layout.create_cell(pcell, lib, params)
    if variant is None or variant.bbox().empty():
        fail(f"{pcell} with {params} gave an empty cell (the PCell raised an error)")

    # wrapper cell with the lower-left corner of the PCell at the origin
    wrapper = layout.create_cell(cell)
    origin = variant.bbox().p1
    wrapper.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(-origin.x, -origin.y)))
    box = wrapper.bbox()

    # pins are the pin-purpose shapes that hold a label of the PCell
    labels = []
    label_index = layout.find_layer(*LABEL_LAYER)
    if label_index is not None:
        it = wrapper.begin_shapes_rec(label_index)
        while not it.at_end():
            if it.shape().is_text():
                text = it.shape().text.transformed(it.trans())
                labels.append((text.string, text.x, text.y))
            it.next()
    pins = {}
    counts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 0:
            region = pya.Region(wrapper.begin_shapes_rec(index))
            counts[f"{info.layer}/{info.datatype}"] = region.count()
        if info.datatype != PIN_PURPOSE:
            continue
        for polygon in pya.Region(wrapper.begin_shapes_rec(index)).merged().each():
            for name, x, y in labels:
                if polygon.inside(pya.Point(x, y)):
                    b = polygon.bbox()
                    pins.setdefault(name, []).append({"layer": [info.layer, info.datatype],
                                                      "xy": [[b.left, b.bottom], [b.right, b.top]]})

    # closed rings on Activ (the npn13G2's substrate ring), as outer and inner boxes
    rings = []
    activ = layout.find_layer(1, 0)
    if activ is not None:
        for polygon in pya.Region(wrapper.begin_shapes_rec(activ)).merged().each():
            if polygon.holes() == 1:
                outer, inner = polygon.bbox(), pya.Polygon(list(polygon.each_point_hole(0))).bbox()
                rings.append({"outer": [[outer.left, outer.bottom], [outer.right, outer.top]],
                              "inner": [[inner.left, inner.bottom], [inner.right, inner.top]]})

    # merged areas of a few layers, for a PCell that labels no pins (rppd ends on Metal1, its PolyRes body,
    # the plates of a cmim)
    areas = {}
    for name, (number, datatype) in AREA_LAYERS.items():
        areas[name] = []
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for polygon in pya.Region(wrapper.begin_shapes_rec(index)).merged().each():
            b = polygon.bbox()
            areas[name].append({"xy": [[b.left, b.bottom], [b.right, b.top]], "rectangle": polygon.is_box()})

    layout.write(out)
    with open(meta, "w") as handle:
        json.dump({"cell": cell, "pcell": pcell, "lib": lib, "params": params,
                   "bbox": [[box.left, box.bottom], [box.right, box.top]], "dbu": layout.dbu,
                   "pins": pins, "shape_counts": counts, "activ_rings": rings, "areas": areas}, handle, indent=1)


def main():
    for request in json.loads(requests):
        draw(**request)


main()
