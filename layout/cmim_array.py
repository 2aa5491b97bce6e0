#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402
from laygo2.object.database import Design  # noqa: E402
from laygo2.object.template import NativeInstanceTemplate  # noqa: E402

from ishlay import kit, params  # noqa: E402
from ishlay.layout import cmim, pcell  # noqa: E402
from ishlay.layout.export import GdsWriter  # noqa: E402
from ishlay.layout.tech import TechError, Technology  # noqa: E402


def tie_device(width_nm, height_um, enclosure_nm, out_dir):
    """The kit's ptap1 whose pSD outline is width_nm wide, with its Metal1 area."""
    activ = width_nm - 2 * enclosure_nm
    cell = f"ptap1_w{activ}_l{round(height_um * 1000)}"
    meta = pcell.generate("ptap1", {"w": f"{activ / 1000:g}u", "l": f"{height_um:g}u"}, cell, out_dir)
    if meta["bbox"][1][0] - meta["bbox"][0][0] != width_nm or len(meta["areas"]["Metal1"]) != 1:
        raise pcell.PCellError(f"{cell}: expected a tie {width_nm} nm wide with one Metal1 area")
    meta["metal1"] = meta["areas"]["Metal1"][0]["xy"]
    meta["gds"] = str(Path(out_dir) / f"{cell}.gds")
    return meta


def box(pin):
    (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
    return x0, y0, x1, y1


def nearest(tracks, value):
    """Index of the track of a one-dimensional grid nearest value."""
    low = tracks <= value
    return low if value - tracks[low][0] <= tracks[low + 1][0] - value else low + 1


def pin_areas(design, halves):
    """{net: {layer, xy}} of the drawn metal under each horizontal pin, half its line's width to either side of
    the pin's centre line; laygo2 gives some pins as that line alone and others with their width."""
    found = {}
    for net, half in halves.items():
        pin = design[f"pin_{net}"]
        (x0, y0), (x1, y1) = np.sort(np.asarray(pin.xy), axis=0)
        centre = int(y0 + y1) // 2
        found[net] = {"layer": pin.layer[0], "xy": [[int(x0), centre - half], [int(x1), centre + half]]}
    return found


def build(values, build_dir, name="cmim_array"):
    tech = Technology()
    placement = tech.grids["placement"]
    route = tech.grids["routing_Metal5_TopMetal1"]
    wiring = tech.grids["routing_Metal1_Metal2"]
    grid_nm = tech.params["grid_nm"]
    dev = tech.params["device"]
    strap = round(values.strap_um * 1000)
    bottom = cmim.plane(route, "horizontal", strap)  # Metal5, the bottom plates' net
    top = cmim.plane(route, "vertical", strap)  # TopMetal1, the top plates' net

    pcells = Path(build_dir) / "pcells"
    unit = cmim.device(values.w_um, values.l_um, pcells)
    (px0, py0), (px1, py1) = unit["plates"]["bottom"]
    (tx0, ty0), (tx1, ty1) = unit["plates"]["top"]
    (ux0, uy0), (ux1, uy1) = unit["bbox"]
    design = Design(name=name, libname="ishlay")

    # PLACEMENT
    # Neighbouring bottom plates keep the Metal5 space beside wide lines, and neighbouring top plates the
    # TopMetal1 space. The first unit's centre lies on a TopMetal1 track both ways.
    space = {"x": max(tech.space("Metal5", px1 - px0), tech.metal("TopMetal1")["space"] - (tx0 - px0) - (px1 - tx1)),
             "y": max(tech.space("Metal5", py1 - py0), tech.metal("TopMetal1")["space"] - (ty0 - py0) - (py1 - ty1))}
    gap = {axis: -(-value // grid_nm) * grid_nm for axis, value in space.items()}
    pitch = tech.metal("TopMetal1")["pitch"]
    shift = [(-(ux0 + ux1) // 2) % pitch, (-(uy0 + uy1) // 2) % pitch]
    master = cmim.template(unit)
    units = []
    for r in range(values.rows):
        row = []
        for c in range(values.columns):
            instance = master.generate(name=f"C{r}_{c}")
            if c > 0:
                at = placement.mn.bottom_right(row[-1]) + np.array([gap["x"] // grid_nm, 0])
            elif r > 0:
                at = placement.mn.top_left(units[-1][0]) + np.array([0, gap["y"] // grid_nm])
            else:
                at = np.array(shift) // grid_nm
            design.place(inst=instance, grid=placement, mn=at)
            row.append(instance)
        units.append(row)
    left, right = int(units[0][0].bbox[0][0]), int(units[0][-1].bbox[1][0])
    low, high = int(units[0][0].bbox[0][1]), int(units[-1][0].bbox[1][1])

    # buses
    # TOP runs above the array and keeps the TopMetal1 space from the top plates. BOT runs below and keeps the
    # Metal5 space beside the wide bottom plates.
    half = strap // 2
    top_bus = top.hgrid >= box(units[-1][0].pins["top"])[3] + tech.metal("TopMetal1")["space"] + half
    bottom_bus = bottom.hgrid <= box(units[0][0].pins["bottom"])[1] - tech.space("Metal5", px1 - px0) - half

    # substrate tie below the BOT bus
    tie = tie_device(right - left, values.tie_um, dev["psd_enclosure_activ"], pcells)
    (_, tie_low), (_, tie_high) = tie["metal1"]
    tie_centre = (tie_low + tie_high) // 2
    tie_row = wiring.hgrid <= bottom.y[bottom_bus] - half - (tie["bbox"][1][1] - tie_centre)
    tie_template = NativeInstanceTemplate(libname=tie["lib"], cellname=tie["cell"], bbox=np.array(tie["bbox"]))
    design.place(inst=tie_template.generate(name="tie"), grid=placement,
                 mn=[left // grid_nm, (wiring.y[tie_row] - tie_centre) // grid_nm])

    # ROUTING
    # Each net has a strap along every row and every column through the centres of the units, on the tracks
    # nearest them, and lies on its own plates wherever it crosses a unit. The TopMetal1 column straps run up to
    # the TOP bus, the Metal5 ones down to the BOT bus.

    # tracks through the unit centres
    centres_x = [sum(box(units[0][c].pins["top"])[0::2]) // 2 for c in range(values.columns)]
    centres_y = [sum(box(units[r][0].pins["top"])[1::2]) // 2 for r in range(values.rows)]
    tracks = {}
    for net, grid in (("top", top), ("bottom", bottom)):
        tracks[net] = ([nearest(grid.vgrid, x) for x in centres_x], [nearest(grid.hgrid, y) for y in centres_y])
        x0, y0, x1, y1 = box(units[0][0].pins[net])
        off_x = max(abs(grid.x[m] - x) for m, x in zip(tracks[net][0], centres_x))
        off_y = max(abs(grid.y[n] - y) for n, y in zip(tracks[net][1], centres_y))
        if max(off_x - (x1 - x0) // 2, off_y - (y1 - y0) // 2) + half > 0:
            raise ValueError(f"a strap {strap} nm wide on the tracks nearest the units' centres leaves the {net} plates")
    top_columns, top_rows = tracks["top"]
    bottom_columns, bottom_rows = tracks["bottom"]

    # TOP straps and bus
    for m in top_columns:
        design.route(grid=top, mn=[[m, top_rows[0]], [m, top_bus]])
    for n in top_rows:
        design.route(grid=top, mn=[[top_columns[0], n], [top_columns[-1], n]])
    design.route(grid=top, mn=[[top_columns[0], top_bus], [top_columns[-1], top_bus]])

    # BOT straps and bus
    for m in bottom_columns:
        design.route(grid=bottom, mn=[[m, bottom_bus], [m, bottom_rows[-1]]])
    for n in bottom_rows:
        design.route(grid=bottom, mn=[[bottom_columns[0], n], [bottom_columns[-1], n]])
    design.route(grid=bottom, mn=[[bottom_columns[0], bottom_bus], [bottom_columns[-1], bottom_bus]])

    # PINS
    design.pin(name="pin_TOP", grid=top, mn=[[top_columns[0], top_bus], [top_columns[-1], top_bus]], netname="TOP")
    design.pin(name="pin_BOT", grid=bottom, mn=[[bottom_columns[0], bottom_bus], [bottom_columns[-1], bottom_bus]],
               netname="BOT")
    (tie_left, _), (tie_right, _) = tie["metal1"]
    first, last = wiring.vgrid >= left + tie_left, wiring.vgrid <= left + tie_right
    design.pin(name="pin_VSS", grid=wiring, mn=[[first, tie_row], [last, tie_row]], netname="VSS")

    # EXPORT
    writer = GdsWriter(tech, {unit["cell"]: unit["gds"], tie["cell"]: tie["gds"]})
    cell = writer.write_design(design, name)
    writer.write(Path(build_dir) / "gds" / f"{name}.gds")
    outline = cell.bbox()
    report = {"cell": name, "unit_cell": unit["cell"], "tie_cell": tie["cell"], "rows": values.rows,
              "columns": values.columns, "unit_w_um": values.w_um, "unit_l_um": values.l_um,
              "strap_nm": strap, "gap_nm": gap, "array_nm": [[left, low], [right, high]],
              "bbox_nm": [[outline.left, outline.bottom], [outline.right, outline.top]],
              "pins": pin_areas(design, {"TOP": half, "BOT": half, "VSS": (tie_high - tie_low) // 2})}
    (Path(build_dir) / "gds" / f"{name}.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--params", default=str(params.PARAMS))
    parser.add_argument("--rows", type=int, help="rows of units, in place of the file's")
    parser.add_argument("--columns", type=int, help="columns of units, in place of the file's")
    parser.add_argument("--unit-um", nargs=2, type=float, metavar=("W", "L"), help="MIM of one unit, in place of "
                        "the file's")
    args = parser.parse_args()
    try:
        kit.kit_root()
        table = params.load(args.params)
        params.cmim_array(table)
        section = dict(table["cmim_array"])
        overrides = (("rows", args.rows), ("columns", args.columns),
                     ("unit_w_um", args.unit_um and args.unit_um[0]), ("unit_l_um", args.unit_um and args.unit_um[1]))
        section.update({key: value for key, value in overrides if value is not None})
        values = params.cmim_array({"cmim_array": section})
        build(values, args.build)
    except (kit.KitError, pcell.PCellError, params.ParamError, TechError, ValueError) as err:
        raise SystemExit(f"cmim_array: {err}")


if __name__ == "__main__":
    main()
