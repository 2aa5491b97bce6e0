#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from laygo2.object.database import Design  # noqa: E402
from laygo2.object.physical import Pin, Rect  # noqa: E402

from ishlay import kit, params  # noqa: E402
from ishlay.layout import pcell  # noqa: E402
from ishlay.layout.export import GdsWriter  # noqa: E402
from ishlay.layout.tech import Technology  # noqa: E402

VIA_ROWS = 3  # the kit's V1.b1 and Vn.b1 ask a wider space in arrays of more than three rows and three columns


def tie_rows(tech, bottom, top):
    """Contact centres of the two tie rows, both on Metal1 tracks of the Metal1/Metal2 routing grid."""
    grid, pitch = tech.params["grid_nm"], tech.metal("Metal1")["pitch"]
    reach = tech.params["device"]["cont"] // 2 + tech.params["device"]["activ_enclosure_cont"]
    low = range(bottom[0] + reach, bottom[1] - reach + 1, grid)
    high = range(top[0] + reach, top[1] - reach + 1, grid)
    for y_low in low:
        for y_high in high:
            if (y_high - y_low) % pitch == 0:
                return y_low, y_high
    raise SystemExit("hbt_array: no pair of tie rows fits the Metal1 track pitch")


def contact_row(left, right, tech):
    """Contact centres along [left, right] of Activ, centred, at the minimum pitch."""
    dev = tech.params["device"]
    cont, pitch = dev["cont"], dev["cont"] + dev["cont_space"]
    span = right - left - 2 * dev["activ_enclosure_cont"]
    count = (span - cont) // pitch + 1
    first = left + dev["activ_enclosure_cont"] + (span - (count - 1) * pitch - cont) // 2 + cont // 2
    grid = tech.params["grid_nm"]
    return [((first + k * pitch) // grid) * grid for k in range(count)]


def box(item):
    """Left, bottom, right and top of a placed shape or pin."""
    xy = np.asarray(item.xy)
    return [int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max())]


def centres(axis, low, high, half, step):
    """Grid indices of the via centres whose pads lie within [low, high], at least step apart, from high down."""
    found = []
    n = axis <= high - half
    while axis[n] >= low + half:
        if not found or axis[found[-1]] - axis[n] >= step:
            found.append(n)
        n -= 1
    return found


def via_array(design, tech, via, lower, upper, rows=None):
    """Vias of one level on its routing grid, with both pads inside the overlap of the two bands."""
    spec = tech.via(via)
    grid = next(tech.grids[name] for name, g in tech.params["grids"].items() if g.get("via") == via)
    half = spec["cut"] // 2 + max(spec["enclosure_below"], spec["enclosure_above"])
    step = spec["cut"] + spec["space"]
    left, bottom = max(lower[0], upper[0]), max(lower[1], upper[1])
    right, top = min(lower[2], upper[2]), min(lower[3], upper[3])
    columns = centres(grid.vgrid, left, right, half, step)
    tracks = centres(grid.hgrid, bottom, top, half, step)[:rows]
    if not columns or not tracks:
        raise SystemExit(f"hbt_array: no {via} fits between {lower} and {upper}")
    return design.via(grid=grid, mn=[[m, n] for m in columns for n in tracks])


def build(count, nx, strap_top, build_dir):
    tech = Technology()
    device = pcell.npn13g2(nx, Path(build_dir) / "pcells")
    layer_names = {tuple(v): (name, purpose) for name, purposes in tech.layermap.items()
                   for purpose, v in purposes.items()}
    template = pcell.native_template(device, layer_names)
    (x0, y0), (x1, y1) = device["bbox"]
    width = x1 - x0
    dev = tech.params["device"]
    m1_pitch = tech.metal("Metal1")["pitch"]

    # The kit's npn13G2 cell carries a closed ptap ring (Activ in pSD) without contacts. The ties contact
    # its top and bottom sides on Metal1 tracks, found in cell coordinates, and the row shifts onto them.
    (ring_x0, ring_y0), (ring_x1, ring_y1) = device["activ_rings"][0]["outer"]
    (hole_x0, hole_y0), (hole_x1, hole_y1) = device["activ_rings"][0]["inner"]
    y_low, y_high = tie_rows(tech, (ring_y0, hole_y0), (hole_y1, ring_y1))
    shift = (-y_low) % m1_pitch
    y_low, y_high = y_low + shift, y_high + shift

    design = Design(name="hbt_array", libname="ishlay")
    grid = tech.grids["placement"]
    grid_nm = tech.params["grid_nm"]
    instances = []
    for i in range(count):
        inst = template.generate(name=f"Q{i}")
        design.place(inst=inst, grid=grid, mn=[i * width // grid_nm, shift // grid_nm])
        instances.append(inst)

    # SHARED STRAPS
    for net in ("C", "B", "E"):
        first, last = instances[0].pins[net].xy, instances[-1].pins[net].xy
        design.append(Rect(xy=[[first[0][0], first[0][1]], [last[1][0], last[1][1]]],
                           layer=[instances[0].pins[net].layer[0], "drawing"], name=f"strap_{net}"))

    # SUBSTRATE TIE
    half_cont = dev["cont"] // 2
    m1_half = half_cont + dev["metal1_enclosure_cont"]
    x_left, x_right = ring_x0, (count - 1) * width + ring_x1
    for y in (y_low, y_high):
        design.append(Rect(xy=[[x_left, y - m1_half], [x_right, y + m1_half]], layer=["Metal1", "drawing"],
                           name=f"tie_m1_{y}"))
        for i in range(count):
            for k, x in enumerate(contact_row(i * width + ring_x0, i * width + ring_x1, tech)):
                design.append(Rect(xy=[[x - half_cont, y - half_cont], [x + half_cont, y + half_cont]],
                                   layer=["Cont", "drawing"], name=f"tie_cont_{i}_{y}_{k}"))

    # the two tie rows meet through Metal2 over the ring's left and right sides
    route = tech.grids["routing_Metal1_Metal2"]
    m2_pitch = tech.metal("Metal2")["pitch"]
    sides = [(ring_x0 + hole_x0) / 2, (count - 1) * width + (hole_x1 + ring_x1) / 2]
    for side in sides:
        column = round(side / m2_pitch)
        design.route(grid=route, mn=[[column, y_low // m1_pitch], [column, y_high // m1_pitch]], via_tag=[True, True])

    # STACKED STRAPS
    # The base's Metal1 grows down to a wide-line space above the lower tie. On every metal from Metal2 up to
    # strap_top the emitter gets its Metal2 strap's band and the base a band from the row's bottom edge to a
    # wide-line space below the emitter's, and rows of vias join each net's levels.
    base, emitter = box(design["strap_B"]), box(design["strap_E"])
    tie_top = box(design[f"tie_m1_{y_low}"])[3]
    foot = tie_top + tech.space("Metal1", base[3] - tie_top)
    bands = {"B": {"Metal1": [base[0], foot, base[2], base[3]]}, "E": {"Metal2": emitter}}
    design.append(Rect(xy=np.reshape(bands["B"]["Metal1"], (2, 2)), layer=["Metal1", "drawing"], name="stack_B_Metal1"))
    row_bottom = instances[0].bbox[0][1]
    metals = [metal["name"] for metal in tech.params["metals"]]
    for metal in metals[metals.index("Metal2"):metals.index(strap_top) + 1]:
        gap = max(tech.space(metal, emitter[3] - emitter[1]), tech.space(metal, emitter[1] - row_bottom))
        bands["B"][metal] = [base[0], row_bottom, base[2], emitter[1] - gap]
        bands["E"][metal] = emitter
        for net in ("B", "E") if metal != "Metal2" else ("B",):
            design.append(Rect(xy=np.reshape(bands[net][metal], (2, 2)), layer=[metal, "drawing"],
                               name=f"stack_{net}_{metal}"))

    # via rows
    for via in tech.params["vias"]:
        for net, band in bands.items():
            if via["below"] in band and via["above"] in band:
                via_array(design, tech, via["name"], band[via["below"]], band[via["above"]], rows=VIA_ROWS)

    # PINS
    for net in ("C", "B", "E"):
        strap = design[f"strap_{net}"]
        design.append(Pin(xy=strap.xy, layer=[strap.layer[0], "pin"], netname=net, name=f"pin_{net}"))
    design.append(Pin(xy=[[x_left, y_low - m1_half], [x_right, y_low + m1_half]], layer=["Metal1", "pin"],
                      netname="VSS", name="pin_VSS"))

    writer = GdsWriter(tech, {device["cell"]: device["gds"]})
    top = writer.write_design(design, "hbt_array")
    gds = Path(build_dir) / "gds" / "hbt_array.gds"
    writer.write(gds)
    outline = top.bbox()
    report = {"cell": "hbt_array", "count": count, "nx": nx, "strap_top": strap_top, "device_cell": device["cell"],
              "bbox_nm": [[outline.left, outline.bottom], [outline.right, outline.top]],
              "tie_rows_nm": [[x_left, y - m1_half, x_right, y + m1_half] for y in (y_low, y_high)]}
    (Path(build_dir) / "gds" / "hbt_array.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--count", type=int)
    parser.add_argument("--nx", type=int)
    parser.add_argument("--strap-top")
    parser.add_argument("--params", default=str(params.PARAMS))
    args = parser.parse_args()
    try:
        kit.kit_root()
        table = params.load(args.params)
        count, nx = params.hbt_array(table)
        strap_top = params.hbt_straps(table)
        count = args.count if args.count is not None else count
        nx = args.nx if args.nx is not None else nx
        strap_top = args.strap_top if args.strap_top is not None else strap_top
        params.hbt_array({"hbt_array": {"count": count, "nx": nx}})
        params.hbt_straps({"hbt_array": {"strap_top": strap_top}})
        build(count, nx, strap_top, args.build)
    except (kit.KitError, pcell.PCellError, params.ParamError) as err:
        raise SystemExit(f"hbt_array: {err}")


if __name__ == "__main__":
    main()
