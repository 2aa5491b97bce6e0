import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from ishlay import lna_devices, params

ROOT = Path(__file__).resolve().parents[2]
GRID_NM = params.GRID_NM
STRAP_STEP_NM = 2 * GRID_NM


class BlockError(ValueError):
    pass


# BLOCKS
def load_blocks(lna_path=None, params_path=None):
    """{name: Block} of the LNA, from its parameter file and the primitives' parameters."""
    table = params.load(params_path or params.PARAMS)
    array = params.hbt_array(table)
    mirror = params.hbt_mirror(table)
    values = params.lna(params.load(lna_path or params.LNA_PARAMS))
    return {block.name: block for block in lna_devices.blocks(values, array, mirror)}


def primitive_values(params_path=None):
    """The primitives' parameter table, for a block that places one of them whole."""
    return params.load(params_path or params.PARAMS)


def prefetch(blocks, build_dir):
    """Draws every rppd and cap_cmim variant of the devices of a block, or of a list of blocks, in one klayout run
    (ishlay.layout.pcell)."""
    from ishlay.layout import cmim, pcell, rppd

    variants = {}
    for device in (d for block in (blocks if isinstance(blocks, (list, tuple)) else [blocks]) for d in block.devices):
        maker = {"rppd": rppd.variant, "cap_cmim": cmim.variant}.get(device.model)
        if maker:
            found = maker(device.size["w_um"], device.size["l_um"])
            variants[found[2]] = found
    pcell.prefetch(list(variants.values()), Path(build_dir) / "pcells")


# CAPACITOR ARRAYS
def mim_groups(block):
    """{group: [devices]} of the block's cap_cmim units, a group being the units that share a name and differ only
    by their trailing index (CPG0, CPG1), in the block's order."""
    groups = {}
    for device in block.devices:
        if device.model != "cap_cmim":
            continue
        name = re.fullmatch(r"(.*?)(\d+)", device.name)
        if not name:
            raise BlockError(f"{block.name}: MIM unit {device.name} has no trailing index")
        groups.setdefault(name[1], []).append(device)
    for group, units in groups.items():
        sizes = {(u.size["w_um"], u.size["l_um"]) for u in units}
        nodes = {u.nodes for u in units}
        if len(sizes) != 1 or len(nodes) != 1:
            raise BlockError(f"{block.name}: the units of {group} differ in size or nodes")
    return groups


def _array_module():
    spec = importlib.util.spec_from_file_location("cmim_array_generator", ROOT / "layout" / "cmim_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def array_values(units, rows=None, columns=None, tie_um=None, table=None):
    """cmim_array parameters for equal units: the block's rows and columns, else as square as the count allows; the
    strap narrows to half a unit on a small one."""
    table = table or primitive_values()
    if rows is None or columns is None:
        rows, columns = lna_devices.grid_of(len(units))
    if rows * columns != len(units):
        raise BlockError(f"{rows} rows of {columns} units do not hold {len(units)} units")
    w_um, l_um = units[0].size["w_um"], units[0].size["l_um"]
    half = math.floor(min(w_um, l_um) * 1000 / 2 / STRAP_STEP_NM) * STRAP_STEP_NM / 1000
    strap = min(float(table["cmim_array"]["strap_um"]), half)
    tie = float(table["cmim_array"]["tie_height_um"]) if tie_um is None else tie_um
    return params.cmim_array({"cmim_array": {"rows": rows, "columns": columns, "unit_w_um": w_um, "unit_l_um": l_um,
                                             "strap_um": strap, "tie_height_um": tie}})


def draw_array(name, units, build_dir, rows=None, columns=None, table=None):
    """Draws equal units as a cmim_array variant named name into build_dir/gds and returns its report, which holds
    the GDS path under "gds" and the TOP, BOT and VSS pins under "pins". table is the primitives' parameter table
    that the generator was given, for the strap and the tie."""
    report = _array_module().build(array_values(units, rows, columns, table=table), build_dir, name)
    report["gds"] = str(Path(build_dir) / "gds" / f"{name}.gds")
    return report


def template(report):
    """A laygo2 native template of a drawn cell from its report's bbox_nm and pins ({net: {layer, xy}}).

    laygo2 takes a native cell's outline to start at the cell's origin, so the template's outline and pins are
    moved by the outline's lower-left corner, and GdsWriter moves the cell by the same corner."""
    corner = np.array(report["bbox_nm"][0])
    pins = {net: Pin(xy=np.array(pin["xy"]) - corner, layer=[pin["layer"], "pin"], netname=net)
            for net, pin in report["pins"].items()}
    return NativeInstanceTemplate(libname="ishlay", cellname=report["cell"],
                                  bbox=np.array(report["bbox_nm"]) - corner, pins=pins)


def read_report(build_dir, cell):
    """The report that a primitive's generator wrote beside its GDS."""
    path = Path(build_dir) / "gds" / f"{cell}.json"
    if not path.is_file():
        raise BlockError(f"{path}: no report; draw {cell} first (make layouts)")
    report = json.loads(path.read_text())
    report["gds"] = str(Path(build_dir) / "gds" / f"{cell}.gds")
    return report


# LONG RESISTORS
def segments(length_um, most_um):
    """Lengths of the fewest equal straight segments, each at most most_um and on the drawing grid, whose sum is
    length_um within half a grid step a segment. LVS merges them back into one resistor."""
    total = round(length_um * 1000)
    count = max(1, math.ceil(total / (most_um * 1000) - 1e-9))
    base = (total // count) // GRID_NM * GRID_NM
    lengths = [base] * count
    rest = total - base * count
    k = 0
    while rest >= GRID_NM:
        lengths[k % count] += GRID_NM
        rest -= GRID_NM
        k += 1
    return [value / 1000 for value in lengths]


# PINS OF A DRAWN CELL
PIN_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def gds_pins(gds, cell, layermap=None):
    """{net: {"layer", "xy"}} of a drawn cell: for each label on a metal's text purpose, the largest pin-purpose
    shape of that metal under it, in the cell's coordinates."""
    import klayout.db as kdb

    from ishlay import techfile

    layermap = layermap or techfile.read_layermap()
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise BlockError(f"{gds}: no cell {cell}")
    found = {}
    for metal in PIN_METALS:
        text, pin = (layout.find_layer(*techfile.gds_layer(layermap, metal, purpose)) for purpose in ("text", "pin"))
        if text is None or pin is None:
            continue
        shapes = kdb.Region(top.shapes(pin))
        for label in top.shapes(text).each(kdb.Shapes.STexts):
            point = label.text_pos
            under = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(point)]
            if not under:
                continue
            box = max(under, key=lambda b: b.area())
            previous = found.get(label.text_string)
            if previous is None or box.area() > previous[1].area():
                found[label.text_string] = (metal, box)
    return {net: {"layer": metal, "xy": [[box.left, box.bottom], [box.right, box.top]]}
            for net, (metal, box) in found.items()}


# VIAS
ARRAY_ROWS = 3        # the kit's Via1 to Via4 need a wider cut space in larger arrays,
ARRAY_SPACE_NM = 290  # in both directions
WIDE_ARRAY_VIAS = ("Via1", "Via2", "Via3", "Via4")


def via_centres(low, high, cut, space, enclosure):
    """Centres of the cuts that fit between low and high with their enclosure, at the least pitch, centred."""
    span = high - low - 2 * enclosure
    if span < cut:
        return []
    count = (span - cut) // (cut + space) + 1
    slack = (span - (count - 1) * (cut + space) - cut) // 2 // GRID_NM * GRID_NM
    first = low + enclosure + slack + cut // 2
    return [first + k * (cut + space) for k in range(count)]


def via_array(tech, via, box, name=None):
    """Cut rectangles of one via level that fill box (x0, y0, x1, y1 in nm), where the metals below and above both
    cover box; an array of more than ARRAY_ROWS cuts both ways keeps the wider space."""
    from laygo2.object.physical import Rect

    spec = tech.via(via)
    enclosure = max(spec["enclosure_below"], spec["enclosure_above"])
    x0, y0, x1, y1 = box
    space = spec["space"]
    xs = via_centres(x0, x1, spec["cut"], space, enclosure)
    ys = via_centres(y0, y1, spec["cut"], space, enclosure)
    if len(xs) > ARRAY_ROWS and len(ys) > ARRAY_ROWS and via in WIDE_ARRAY_VIAS:
        space = max(space, ARRAY_SPACE_NM)
        xs = via_centres(x0, x1, spec["cut"], space, enclosure)
        ys = via_centres(y0, y1, spec["cut"], space, enclosure)
    if not xs or not ys:
        raise BlockError(f"no {via} cut fits in {box}")
    half = spec["cut"] // 2
    return [Rect(xy=np.array([[x - half, y - half], [x + half, y + half]]), layer=[via, "drawing"],
                 name=None if name is None else f"{name}_{i}_{j}")
            for i, x in enumerate(xs) for j, y in enumerate(ys)]


def metals_between(tech, low, high):
    """The metals from low to high, both included, in the technology file's order."""
    names = [metal["name"] for metal in tech.params["metals"]]
    return names[names.index(low):names.index(high) + 1]


def via_between(tech, below, above):
    for via in tech.params["vias"]:
        if via["below"] == below and via["above"] == above:
            return via["name"]
    raise BlockError(f"no via joins {below} to {above}")


# DRAWING
def box_of(item):
    """Left, bottom, right and top of a placed shape, pin or [[x0, y0], [x1, y1]], in nm."""
    xy = np.sort(np.asarray(getattr(item, "xy", item)), axis=0)
    return [int(xy[0][0]), int(xy[0][1]), int(xy[1][0]), int(xy[1][1])]


def rect(design, layer, area):
    from laygo2.object.physical import Rect

    x0, y0, x1, y1 = area
    design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))


def pin(design, net, layer, area, name=None):
    x0, y0, x1, y1 = area
    design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"], netname=net,
                      name=name or f"pin_{net}"))


def cuts(design, tech, via, area):
    """The cuts of one via level that fill area, added to the design; their count."""
    found = via_array(tech, via, area)
    for item in found:
        design.append(item)
    return len(found)


def stack(design, tech, low, high, area, cut=True):
    """The area on every metal from low to high, with the cuts between them unless cut is false."""
    metals = metals_between(tech, low, high)
    for metal in metals:
        rect(design, metal, area)
    if cut:
        for below, above in zip(metals, metals[1:]):
            cuts(design, tech, via_between(tech, below, above), area)


def ring_metal(tech, inner, width):
    """Left, bottom, right and top Metal1 sides of a guard ring (ishlay.layout.ring) around inner, as boxes, the
    corners in the bottom and top sides and in both upright ones."""
    dev = tech.params["device"]
    metal_width = width - 2 * (dev["activ_enclosure_cont"] - dev["metal1_enclosure_cont"])
    inset = dev["psd_enclosure_activ"] + (width - metal_width) // 2
    (x0, y0), (x1, y1) = inner
    x0, y0, x1, y1 = x0 - inset, y0 - inset, x1 + inset, y1 + inset
    return {"left": [x0 - metal_width, y0 - metal_width, x0, y1 + metal_width],
            "bottom": [x0 - metal_width, y0 - metal_width, x1 + metal_width, y0],
            "right": [x1, y0 - metal_width, x1 + metal_width, y1 + metal_width],
            "top": [x0 - metal_width, y1, x1 + metal_width, y1 + metal_width]}


# COMMAND LINE
def command(cell, draw, argv=None):
    """The command line of a block's generator: draw(blocks, primitives' table, lna values, build folder) is
    called with the blocks of --lna and --params; any error of the inputs or the kit stops it with a message."""
    import argparse

    from ishlay import kit, rppd
    from ishlay.layout import pcell
    from ishlay.layout.tech import TechError

    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build")
    parser.add_argument("--params", default=str(params.PARAMS))
    parser.add_argument("--lna", default=str(params.LNA_PARAMS))
    args = parser.parse_args(argv)
    try:
        kit.kit_root()
        blocks = load_blocks(args.lna, args.params)
        draw(blocks, primitive_values(args.params), params.lna(params.load(args.lna)), args.build)
    except (kit.KitError, pcell.PCellError, params.ParamError, rppd.RppdError, lna_devices.DeviceError, TechError,
            BlockError, KeyError, TypeError, ValueError) as err:
        raise SystemExit(f"{cell}: {err}")
