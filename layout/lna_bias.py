#!/usr/bin/env python3
import json
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import klayout.db as kdb  # noqa: E402
import numpy as np  # noqa: E402
from laygo2.object.database import Design  # noqa: E402
from laygo2.object.grid import CircularMapping  # noqa: E402
from laygo2.object.physical import Pin, Rect  # noqa: E402
from laygo2.object.template import NativeInstanceTemplate  # noqa: E402

from ishlay import kit  # noqa: E402
from ishlay.layout import lna_block, pcell, rppd  # noqa: E402
from ishlay.layout.export import GdsWriter  # noqa: E402
from ishlay.layout.ring import guard_ring_template  # noqa: E402
from ishlay.layout.tech import Technology, widened  # noqa: E402

CELL = "lna_bias"
SEGMENT_MOST_UM = 62.0  # longest rppd segment; RPS, RER and RP stay one segment each
# A resistor that sets a current (RP, RPS, RER) stands in the device row beside its npn, on a wide lane to the
# emitter. From the field, minimum-width lines put 110 ohm in series with RP's 2.5 kohm.
LANE_NM = 2000
BAR_NM = 3000           # the Metal3 bar of an edge port behind a row resistor, and its pad on the resistor's end
RAIL_UM = 2.0           # VDD and VSS rails on Metal3; 0.3 um of Metal3 already carries the block's 0.6 mA
CLEAR_NM = 1000         # between groups of devices, and from the outermost devices to the ring
EDGE_PORTS = ("BASE", "SREF")  # out on the right edge, which faces the RF blocks
MOS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
ROUTED = {"sg13_lv_pmos": 2, "sg13_lv_nmos": 2, "npn13G2": 3, "rppd": 2, "cap_cmim": 2}  # nodes wired by model
KIT_RULES = ("Cnt_d", "Cnt_e", "Gat_d", "NW_e")  # gate contacts and the ntap's NWell, from the kit's rule values


class Column(NamedTuple):
    """A vertical line of one net on Metal2 or Metal4, on track m, that lands on the Metal3 track target. A Metal2
    line starts at its Via1 on the Metal1 track via1, or at the height start on a Metal2 pad."""
    net: str
    layer: str
    m: int
    target: int
    via1: int = None
    start: int = None


class Occupancy:
    """Drawn and planned shapes of one metal with their nets, to find a free track for a line."""

    def __init__(self, tech, layer):
        self.tech, self.layer, self.shapes = tech, layer, []

    def add(self, boxes, net):
        self.shapes += [(b, net) for b in boxes]

    def space(self, first, second):
        """The metal's space, or a wide-line space where one box is wider than the rule's width and the two face
        each other over more than its run."""
        (x0, y0, x1, y1), (a0, b0, a1, b1) = first, second
        width = max(min(x1 - x0, y1 - y0), min(a1 - a0, b1 - b0))
        run = max(min(x1, a1) - max(x0, a0), min(y1, b1) - max(y0, b0))
        found = [rule["space"] for rule in self.tech.params["rules"]["wide_space"]
                 if rule["layer"] == self.layer and width > rule["width"] and run > rule["run"]]
        return max([self.tech.metal(self.layer)["space"]] + found)

    def clear(self, boxes, net):
        """Whether boxes of net keep the space from every shape, or touch a shape of their own net."""
        for shape, other in self.shapes:
            x0, y0, x1, y1 = shape
            for found in boxes:
                a0, b0, a1, b1 = found
                dx, dy = max(a0 - x1, x0 - a1, 0), max(b0 - y1, y0 - b1, 0)
                if other == net and dx == 0 and dy == 0:
                    continue
                space = self.space(shape, found)
                if dx * dx + dy * dy < space * space:
                    return False
        return True


def box(item):
    """Left, bottom, right and top of a pin, a shape or [[x0, y0], [x1, y1]]."""
    xy = np.sort(np.asarray(getattr(item, "xy", item)), axis=0)
    return [int(xy[0, 0]), int(xy[0, 1]), int(xy[1, 0]), int(xy[1, 1])]


def moved(area, instance):
    x, y = (int(v) for v in instance.xy)
    return [area[0] + x, area[1] + y, area[2] + x, area[3] + y]


def rect(area, layer, name=None):
    return Rect(xy=np.reshape(area, (2, 2)), layer=[layer, "drawing"], name=name)


def ended(grid, extension):
    """A copy of a routing grid whose vertical lines stop extension nm beyond their end points."""
    found = grid.copy()
    found.vextension = CircularMapping([extension])
    return found


def snap_up(value, step):
    return -(-int(value) // step) * step


def tab(pin, pad, reach):
    """Metal1 that joins a via pad to a pin: the pad grown to the part of the pin nearest it, reaching reach nm
    into the pin. None where the pad overlaps the pin."""
    x0, y0, x1, y1 = pin
    near = [min(max(pad[0], x0), x1), min(max(pad[1], y0), y1), min(max(pad[2], x0), x1), min(max(pad[3], y0), y1)]
    if near[0] < near[2] and near[1] < near[3]:
        return None
    if near[0] == near[2]:
        near[0], near[2] = (x0, min(x1, x0 + reach)) if near[0] == x0 else (max(x0, x1 - reach), x1)
    if near[1] == near[3]:
        near[1], near[3] = (y0, min(y1, y0 + reach)) if near[1] == y0 else (max(y0, y1 - reach), y1)
    return [min(pad[0], near[0]), min(pad[1], near[1]), max(pad[2], near[2]), max(pad[3], near[3])]


# KIT DEVICES
def layer_boxes(tech, gds, cell, name):
    """Merged shapes of one layer of a drawn cell as boxes, in the cell's coordinates."""
    layout = kdb.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*tech.gds_layer(name))
    if index is None:
        return []
    region = kdb.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    return sorted([b.left, b.bottom, b.right, b.top] for b in (polygon.bbox() for polygon in region.each()))


def mos_variant(device):
    """(PCell, parameters, cell name) of a MOS device, its parameters as pairs."""
    w, l, ng = device.size["w_um"], device.size["l_um"], device.size["ng"]
    cell = f"{MOS[device.model]}_w{round(w * 1000)}_l{round(l * 1000)}_ng{ng}"
    return MOS[device.model], (("w", f"{w:g}u"), ("l", f"{l:g}u"), ("ng", str(ng))), cell


def mos(tech, device, out_dir):
    """The kit's MOS PCell of a device, checked, with its Activ, its gate fingers and its source and drain
    stripes."""
    w, l, ng = device.size["w_um"], device.size["l_um"], device.size["ng"]
    name, values, cell = mos_variant(device)
    meta = pcell.generate(name, dict(values), cell, out_dir)
    meta["gds"] = str(Path(out_dir) / f"{cell}.gds")
    activ = layer_boxes(tech, meta["gds"], cell, "Activ")
    gates = layer_boxes(tech, meta["gds"], cell, "GatPoly")
    stripes = sorted(box(area["xy"]) for area in meta["areas"]["Metal1"])
    if len(activ) != 1 or len(gates) != ng or len(stripes) != ng + 1:
        raise pcell.PCellError(f"{cell}: expected one Activ, {ng} gates and {ng + 1} stripes")
    finger = activ[0][3] - activ[0][1]
    lengths = {x1 - x0 for x0, _, x1, _ in gates}
    if ng * finger != round(w * 1000) or lengths != {round(l * 1000)}:
        raise pcell.PCellError(f"{cell}: drew {ng} fingers of {finger} nm by {sorted(lengths)} nm")
    meta.update(activ=activ[0], gates=gates, stripes=stripes)
    return meta


def npn_variant(device):
    nx = device.size["nx"]
    return "npn13G2", (("Nx", str(nx)), ("le", "0.9u"), ("we", "0.07u")), f"npn13G2_nx{nx}"


def chain(device, most_um):
    """Segment lengths of a resistor, the fewest of at most most_um: an even count, so that both ends lie at the
    top of the field, or an odd count where one end is VSS, which then leaves at the bottom."""
    length = device.size["l_um"]
    count = len(lna_block.segments(length, most_um))
    if (count % 2 == 1) != ("VSS" in device.nodes[:2]):
        count += 1
    lengths = lna_block.segments(length, length / count)
    if len(lengths) != count:
        raise ValueError(f"{device.name}: {length} um does not split into {count} segments")
    return lengths


def ends(device):
    """The resistor's two nets, the one on the first segment's upper end first."""
    first, second = device.nodes[:2]
    return (second, first) if first == "VSS" else (first, second)


def ntap_device(tech, width_nm, enclosure_nm, out_dir):
    """The kit's ntap1 as one strip width_nm long and 1 um high (NBL.a), with its Activ and Metal1."""
    activ = width_nm - 2 * enclosure_nm
    cell = f"ntap1_w{activ}_l1000"
    meta = pcell.generate("ntap1", {"w": f"{activ / 1000:g}u", "l": "1u"}, cell, out_dir)
    meta["gds"] = str(Path(out_dir) / f"{cell}.gds")
    found = layer_boxes(tech, meta["gds"], cell, "Activ")
    if meta["bbox"][1][0] - meta["bbox"][0][0] != width_nm or len(found) != 1 or len(meta["areas"]["Metal1"]) != 1:
        raise pcell.PCellError(f"{cell}: expected a strip {width_nm} nm long with one Activ and one Metal1")
    meta.update(activ=found[0], metal1=box(meta["areas"]["Metal1"][0]["xy"]))
    return meta


def contact_row(tech, low, high, y):
    """Contact boxes centred in [low, high] at height y, at the least pitch."""
    dev = tech.params["device"]
    cont, pitch = dev["cont"], dev["cont"] + dev["cont_space"]
    count = (high - low - cont) // pitch + 1
    first = low + (high - low - (count - 1) * pitch - cont) // 2
    first -= first % tech.params["grid_nm"]
    return [[first + k * pitch, y - cont // 2, first + k * pitch + cont, y + cont // 2] for k in range(count)]


def row_groups(block):
    """The npn and NMOS devices in the block's order, npn devices in parallel (same nodes and size) together."""
    groups = []
    for device in (d for d in block.devices if d.model in ("npn13G2", "sg13_lv_nmos")):
        twin = next((g for g in groups if device.model == "npn13G2" and g[0].model == device.model
                     and g[0].nodes == device.nodes and g[0].size == device.size), None)
        if twin is None:
            groups.append([device])
        else:
            twin.append(device)
    return groups


def row_resistors(block, groups):
    """The resistors of the device row, each dict {group index: resistor}: first those from an npn's emitter to VSS,
    which stand left of the npn, then those from an npn's collector to an edge port, which stand right of it."""
    emitters, collectors = {}, {}
    for k, group in enumerate(groups):
        if group[0].model == "npn13G2":
            collector, _, emitter = group[0].nodes[:3]
            emitters.setdefault(emitter, k)
            collectors.setdefault(collector, k)
    emitters.pop("VSS", None)
    left, right = {}, {}
    for d in (d for d in block.devices if d.model == "rppd"):
        for near, far in (d.nodes[:2], d.nodes[1::-1]):
            if far == "VSS" and near in emitters:
                side, k = left, emitters[near]
            elif far in EDGE_PORTS and near in collectors:
                side, k = right, collectors[near]
            else:
                continue
            if k in side:
                raise ValueError(f"{d.name} and {side[k].name} both want a place beside the same npn")
            side[k] = d
    return left, right


# BUILD
def build(block, ring_width, build_dir, table=None):
    strange = sorted({d.model for d in block.devices} - set(ROUTED))
    if strange:
        raise ValueError(f"{block.name} holds {', '.join(strange)}, which this generator does not draw")
    tech = Technology()
    placement = tech.grids["placement"]
    wiring, channel, upper, plate, top_plate = (tech.grids[f"routing_{pair}"] for pair in (
        "Metal1_Metal2", "Metal2_Metal3", "Metal3_Metal4", "Metal4_Metal5", "Metal5_TopMetal1"))
    grid_nm = tech.params["grid_nm"]
    dev = tech.params["device"]
    kit_rules = json.loads(kit.drc_rules_file().read_text())["drc_rules"]
    rules = {key: round(kit_rules[key] * 1000) for key in KIT_RULES}
    metal1_area = round(kit_rules["M1_d"] * 1e6)  # nm2
    pitch1, pitch2 = tech.metal("Metal1")["pitch"], tech.metal("Metal2")["pitch"]
    space1, space2 = tech.metal("Metal1")["space"], tech.metal("Metal2")["space"]
    pad = rppd.via_half(wiring)
    line2 = wiring.vwidth[0] // 2
    wiring_lines, upper_lines = ended(wiring, pad), ended(upper, pad)  # flush with the pads of their end vias
    out = Path(build_dir) / "pcells"
    layer_names = {tuple(v): (name, purpose) for name, purposes in tech.layermap.items()
                   for purpose, v in purposes.items()}
    pmos = [d for d in block.devices if d.model == "sg13_lv_pmos"]
    resistors = [d for d in block.devices if d.model == "rppd"]
    design = Design(name=CELL, libname="ishlay")

    # kit PCells, drawn in one klayout run, then the MIM arrays
    chains = {d.name: chain(d, SEGMENT_MOST_UM) for d in resistors}
    variants = {mos_variant(d) for d in block.devices if d.model in MOS}
    variants |= {npn_variant(d) for d in block.devices if d.model == "npn13G2"}
    variants |= {(name, tuple(values.items()), cell) for d in resistors for length in chains[d.name]
                 for name, values, cell in [rppd.variant(d.size["w_um"], length)]}
    pcell.prefetch([(name, dict(values), cell) for name, values, cell in sorted(variants)], out)
    drawn = {mos_variant(d)[2]: mos(tech, d, out) for d in block.devices if d.model in MOS}
    drawn.update({npn_variant(d)[2]: pcell.npn13g2(d.size["nx"], out)
                  for d in block.devices if d.model == "npn13G2"})
    drawn.update({rppd.variant(d.size["w_um"], length)[2]: rppd.device(d.size["w_um"], length, out)
                  for d in resistors for length in chains[d.name]})
    natives = {meta["cell"]: meta["gds"] for meta in drawn.values()}
    arrays = {}
    for group, units in lna_block.mim_groups(block).items():
        report = lna_block.draw_array(f"{CELL}_{group.lower()}", units, build_dir, table=table)
        tie = json.loads((out / f"{report['tie_cell']}.json").read_text())
        report["tie_height"] = tie["bbox"][1][1] - tie["bbox"][0][1]
        arrays[group] = (units, report)
        natives[report["cell"]] = report["gds"]
    order = sorted(arrays, key=lambda g: arrays[g][1]["bbox_nm"][0][0] - arrays[g][1]["bbox_nm"][1][0])

    # PLACEMENT
    # MIM arrays in a row, the widest first, each cell's origin on a multiple of the TopMetal1 pitch both ways, so
    # that its buses lie on the block's tracks, and each tie at or above the floor (y = 0). laygo2 holds an array
    # by its outline's corner (lna_block.template).
    step = tech.metal("TopMetal1")["pitch"]
    mims = {}
    for k, group in enumerate(order):
        (left, bottom), _ = arrays[group][1]["bbox_nm"]
        x = 0 if k == 0 else snap_up(mims[order[k - 1]].bbox[1][0] + tech.metal("TopMetal1")["space"] - left, step)
        instance = lna_block.template(arrays[group][1]).generate(name=f"X{group}")
        design.place(inst=instance, grid=placement,
                     mn=[(x + left) // grid_nm, (snap_up(-bottom, step) + bottom) // grid_nm])
        mims[group] = instance
    tie_top = {g: int(m.bbox[0][1]) + arrays[g][1]["tie_height"] for g, m in mims.items()}

    # resistor field under the widest array
    # One row of segments with their lower ends' centres on a Metal1 track, a resistor's segments side by side.
    # The outline of an rppd cell is its SalBlock and EXTBlock, with pSD just inside, so neighbours keep the
    # largest of the three spaces.
    gap = snap_up(max(dev["salblock_space"], dev["extblock_space"], dev["psd_space"]), grid_nm)
    groups = row_groups(block)
    left, right = row_resistors(block, groups)
    in_row = {d.name for d in (*left.values(), *right.values())}

    def segment(d, k):
        """A segment of a resistor and the height of its lower end's centre in the cell."""
        meta = drawn[rppd.variant(d.size["w_um"], chains[d.name][k])[2]]
        return rppd.template(meta).generate(name=f"R{d.name}_{k}"), sum(box(meta["ends"]["bottom"])[1::2]) // 2

    segments, previous = {}, None
    for d in (d for d in resistors if d.name not in in_row):
        segments[d.name] = []
        for k in range(len(chains[d.name])):
            instance, centre = segment(d, k)
            at = placement.mn.bottom_right(previous) + np.array([gap // grid_nm, 0]) if previous is not None else [
                int(mims[order[0]].bbox[0][0]) // grid_nm,
                (snap_up(tie_top[order[0]] + gap + centre, pitch1) - centre) // grid_nm]
            design.place(inst=instance, grid=placement, mn=at)
            segments[d.name].append(instance)
            previous = instance
    placed = [s for found in segments.values() for s in found]
    field = [int(placed[0].bbox[0][0]), int(placed[0].bbox[0][1]), int(placed[-1].bbox[1][0]),
             max(int(s.bbox[1][1]) for s in placed)]

    # device row under the other arrays
    # Each npn stands with its collector strip's centre on a Metal1 track, each NMOS with its gate contact's and
    # each resistor with its lower end's; npn devices in parallel abut and share straps, as in the hbt_array. A
    # setting resistor keeps a lane's width from its npn.
    row_floor = max([tie_top[g] for g in order[1:]] + [field[1]]) + CLEAR_NM
    start = max(field[2], int(mims[order[1]].bbox[0][0]) if len(order) > 1 else 0) + CLEAR_NM
    lane_space = tech.space("Metal2", LANE_NM)
    head = 3 * pitch2  # a lane's head over its resistor's upper end, three rows of Via1 high
    sequence = []  # devices in the row's order, each with its distance from the one before
    for k, group in enumerate(groups):
        if k in left:
            sequence += [(left[k], CLEAR_NM), (group[0], LANE_NM + 2 * lane_space)]
        else:
            sequence.append((group[0], CLEAR_NM))
        sequence += [(d, 0) for d in group[1:]]
        if k in right:
            sequence.append((right[k], CLEAR_NM))
    row, previous, row_top = {}, None, 0
    for d, before in sequence:
        if d.model == "rppd":
            parts = [segment(d, k) for k in range(len(chains[d.name]))]
            segments[d.name] = [instance for instance, _ in parts]
        elif d.model == "npn13G2":
            meta = drawn[npn_variant(d)[2]]
            parts = [(pcell.native_template(meta, layer_names).generate(name=f"X{d.name}"),
                      sum(box(meta["pins"]["C"][0]["xy"])[1::2]) // 2)]
        else:
            meta = drawn[mos_variant(d)[2]]
            template = NativeInstanceTemplate(libname=meta["lib"], cellname=meta["cell"], bbox=np.array(meta["bbox"]))
            parts = [(template.generate(name=f"X{d.name}"), meta["activ"][3] + rules["Cnt_e"] + dev["cont"] // 2)]
        for k, (instance, centre) in enumerate(parts):
            x = start // grid_nm if previous is None else (
                placement.mn.bottom_right(previous)[0] + (gap if k else before) // grid_nm)
            design.place(inst=instance, grid=placement,
                         mn=[x, (snap_up(row_floor + centre, pitch1) - centre) // grid_nm])
            previous = instance
        if d.model != "rppd":
            row[d.name] = (instance, meta)
        row_top = max(row_top, int(instance.bbox[1][1]))
        if d in left.values():
            row_top = max(row_top, box(instance.pins["top"])[1] + head)

    # PMOS row above the field, every Activ bottom on one line
    # The gate bar runs on a Metal1 track below the fingers, a Metal1 space below their stripes.
    activ_low = drawn[mos_variant(pmos[0])[2]]["activ"][1]
    nwell_margin = dev["psd_space"]
    bar_y = snap_up(max(field[3], row_top) + CLEAR_NM + nwell_margin + pad, pitch1)
    pmos_row, previous = {}, None
    for d in pmos:
        meta = drawn[mos_variant(d)[2]]
        if meta["activ"][1] != activ_low:
            raise pcell.PCellError(f"{meta['cell']}: Activ starts {meta['activ'][1]} nm up, not {activ_low} nm")
        template = NativeInstanceTemplate(libname=meta["lib"], cellname=meta["cell"], bbox=np.array(meta["bbox"]))
        instance = template.generate(name=f"X{d.name}")
        at = placement.mn.bottom_right(previous) + np.array([2 * pitch2 // grid_nm, 0]) if previous is not None else [
            int(mims[order[0]].bbox[0][0]) // grid_nm, (bar_y - activ_low + space1 + pad) // grid_nm]
        design.place(inst=instance, grid=placement, mn=at)
        pmos_row[d.name] = (instance, meta)
        previous = instance
    row_left, row_right = int(pmos_row[pmos[0].name][0].bbox[0][0]), int(previous.bbox[1][0])

    # tie strip: an ntap1 under the Metal1 VDD rail
    # The rail keeps a wide-line space above the drain stripes, the ntap's Activ the pSD space above the PMOS.
    drain_top = max(moved(s, m)[3] for m, meta in pmos_row.values() for s in meta["stripes"])
    cell_top = max(int(m.bbox[1][1]) for m, _ in pmos_row.values())
    ntap = ntap_device(tech, row_right - row_left, rules["NW_e"], out)
    natives[ntap["cell"]] = ntap["gds"]
    tap_centre = sum(ntap["metal1"][1::2]) // 2
    rail_low = snap_up(drain_top + tech.space("Metal1", 2 * pad + 1), grid_nm)
    rail_track = wiring.hgrid >= max(rail_low + (ntap["metal1"][3] - ntap["metal1"][1]) // 2,
                                  cell_top + dev["psd_space"] + tap_centre - ntap["activ"][1])
    rail_y = wiring.y[rail_track]
    tap = NativeInstanceTemplate(libname=ntap["lib"], cellname=ntap["cell"],
                                 bbox=np.array(ntap["bbox"])).generate(name="XNTAP")
    design.place(inst=tap, grid=placement, mn=[row_left // grid_nm, (rail_y - tap_centre) // grid_nm])

    # NWell over the PMOS row and the strip
    nwell = [row_left, bar_y - pad - nwell_margin, row_right, int(tap.bbox[1][1])]
    design.append(rect(nwell, "NWell", "nwell"))

    # guard ring round everything, its lower side's centre on a Metal1 track for the VSS rail's vias
    placed = [box(i.bbox) for i in design.instances.values()]
    ring_reach = dev["psd_enclosure_activ"] + ring_width // 2
    ring_track = wiring.hgrid <= min(b[1] for b in placed) - CLEAR_NM - ring_reach
    inner = [[min(b[0] for b in placed) - CLEAR_NM, wiring.y[ring_track] + ring_reach],
             [max(b[2] for b in placed) + CLEAR_NM, max([nwell[3]] + [b[3] for b in placed]) + CLEAR_NM]]
    ring = guard_ring_template(tech).generate(name="ring", params={"inner": inner, "activ_width": ring_width})
    design.append(ring)
    outline = box(ring.bbox)

    # ROUTING
    # Every pin has a vertical line of its own, Metal2 from a device and Metal4 from a MIM bus, to its net's Metal3
    # track in a channel below the PMOS row, which lies over the field and the arrays. VSS goes down to a Metal3
    # rail over the ring's lower side, and VDD up to one over the tie strip. The row resistors' ends are strapped to
    # their npn instead, and a net that the straps join whole has no track.
    metal2, metal4 = Occupancy(tech, "Metal2"), Occupancy(tech, "Metal4")
    columns = []

    # nets joined whole: an emitter with its setting resistor, and an edge port with the emitters that its bar takes
    holders, strapped = {}, {}
    for d in block.devices:
        for n in d.nodes[:ROUTED[d.model]]:
            holders.setdefault(n, set()).add(d.name)
    for k, d in left.items():
        strapped.setdefault(groups[k][0].nodes[2], {d.name}).update(m.name for m in groups[k])
    for k, d in right.items():
        port = ends(d)[1]
        strapped.setdefault(port, {d.name}).update(m.name for g in groups[k + 1:] if g[0].model == "npn13G2"
                                                   and g[0].nodes[2] == port for m in g)
        if not holders[port] <= strapped[port]:
            raise ValueError(f"{port} holds pins that its bar from {d.name} does not reach")
    local = {n for n, names in strapped.items() if holders[n] <= names}

    # track plan
    # Every other Metal3 track, because vias on neighbouring tracks are not legal. The PMOS nets take the upper
    # tracks, so that the lines down from the PMOS row end above the tracks of the other nets.
    pmos_nets = {n for d in pmos for n in d.nodes[:2]}
    nets = sorted({n for d in block.devices for n in d.nodes[:ROUTED[d.model]]} - {"VSS"} - local,
                  key=lambda n: (n not in pmos_nets, n))
    top_track = channel.hgrid <= bar_y - pad - nwell_margin - 2 * pitch2
    tracks = {net: top_track - 2 * k for k, net in enumerate(nets)}
    rail_width = round(RAIL_UM * 1000)
    vss_track = channel.hgrid >= box(ring.pins["VSS"])[1] + rail_width // 2  # the VSS rail's centre, on the ring
    vdd_track = channel.hgrid >= rail_y + pitch1  # the VDD rail's centre
    edge = channel.vgrid <= outline[2] - channel.hextension[0]  # last track of the edge ports

    def fillers(m, vias):
        """Pad-wide metal between two vias of a line whose pads would leave a notch narrower than the space."""
        x, found = wiring.x[m], sorted(set(vias))
        return [[x - pad, a, x + pad, b] for a, b in zip(found, found[1:]) if b - a < 2 * pad + space2]

    def lines(m, low, high, vias=()):
        """A line's shapes: the line from low to high, its via pads and its fillers."""
        x = wiring.x[m]
        pads = [[x - pad, y - pad, x + pad, y + pad] for y in vias]
        return [[x - line2, low - pad, x + line2, high + pad]] + pads + fillers(m, vias)

    def filled(layer, m, vias):
        for found in fillers(m, vias):
            design.append(rect(found, layer))

    def near(centre, low, high):
        """Vertical tracks between low and high, the nearest centre first."""
        found = range(wiring.vgrid >= low, (wiring.vgrid <= high) + 1)
        return sorted(found, key=lambda m: (abs(wiring.x[m] - centre), m))

    def choose(net, candidates, low, high, vias, occupancy):
        for m in candidates:
            found = lines(m, low, high, vias)
            if occupancy.clear(found, net):
                occupancy.add(found, net)
                return m
        where = f" near x = {wiring.x[candidates[0]]} nm" if candidates else ""
        raise ValueError(f"no free {occupancy.layer} track for {net} from {low} to {high} nm{where}")

    def column(net, candidates, y, k=None):
        """A Metal2 line from a pin at height y to its net's track, or to the VSS rail. k is the Metal1 track of
        its Via1 on a Metal1 pin; the line runs between the Metal1 tracks that hold both of its ends."""
        target = vss_track if net == "VSS" else tracks[net]
        end = channel.y[target]
        low, high = wiring.y[wiring.hgrid <= min(y, end)], wiring.y[wiring.hgrid >= max(y, end)]
        m = choose(net, candidates, low, high, [end] + ([y] if k is not None else []), metal2)
        columns.append(Column(net, "Metal2", m, target, k, y if k is None else None))
        return m

    def join(pin, m, k):
        """Metal1 from a Metal1 pin to the pad of its Via1 at (m, k), where the pad leaves the pin."""
        found = tab(pin, [wiring.x[m] - pad, wiring.y[k] - pad, wiring.x[m] + pad, wiring.y[k] + pad],
                    wiring.hwidth[0])
        if found is not None:
            design.append(rect(found, "Metal1"))

    def via_track(pin):
        """The Metal1 track nearest a pin's centre."""
        middle = (pin[1] + pin[3]) // 2
        return min((wiring.hgrid <= middle, (wiring.hgrid <= middle) + 1), key=lambda n: abs(wiring.y[n] - middle))

    def metal1_pin(pin, net, spread, k=None):
        """A Metal2 line from a Metal1 pin, its Via1 on Metal1 track k, else on the one nearest the pin's centre,
        and on a track from spread[0] left to spread[1] right of the pin's centre."""
        k = via_track(pin) if k is None else k
        centre = (pin[0] + pin[2]) // 2
        join(pin, column(net, near(centre, centre - spread[0], centre + spread[1]), wiring.y[k], k), k)

    # device row pins: straps of parallel npn devices; the drawn Metal2 of every emitter, wider than its pin, is
    # an obstacle to every other net's lines
    terminals = []
    for group in groups:
        d = group[0]
        if d.model != "npn13G2":
            terminals.append((d, None))
            continue
        pins = {}
        for net in ("C", "B"):
            first, last = box(row[d.name][0].pins[net]), box(row[group[-1].name][0].pins[net])
            pins[net] = [first[0], first[1], last[2], last[3]]
        pads = [moved(layer_boxes(tech, meta["gds"], meta["cell"], "Metal2")[0], instance)
                for instance, meta in (row[member.name] for member in group)]
        pins["E"] = [pads[0][0], pads[0][1], pads[-1][2], pads[-1][3]]
        if len(group) > 1:
            for net in ("C", "B"):
                design.append(rect(pins[net], "Metal1", f"strap_{d.name}_{net}"))
            design.append(rect(pins["E"], "Metal2", f"strap_{d.name}_E"))
        metal2.add(pads + [pins["E"]], d.nodes[2])
        terminals.append((d, pins))

    def strap(area, net, layers=("Metal2",)):
        """A rectangle on each of layers, its Metal2 an obstacle to every other net's lines."""
        for layer in layers:
            design.append(rect(area, layer))
        if "Metal2" in layers:
            metal2.add([area], net)

    def vias(via, area):
        """Cuts of via that fill area."""
        for cut in lna_block.via_array(tech, via, area):
            design.append(cut)

    # setting resistors: a lane on Metal1 and Metal2 from the upper end down beside the resistor, then Metal2 under
    # the npn's base line and over its emitters; the lower end on Metal2 down to the VSS rail
    vss_low = channel.y[vss_track] - rail_width // 2
    for k, d in left.items():
        if len(segments[d.name]) != 1:
            raise ValueError(f"{d.name} sets a current and must stay one segment")
        resistor, npn, pins = segments[d.name][0], row[groups[k][0].name][0], terminals[k][1]
        e, top, bottom = pins["E"], box(resistor.pins["top"]), box(resistor.pins["bottom"])
        x0, x1 = int(resistor.bbox[1][0]) + lane_space, int(npn.bbox[0][0]) - lane_space
        high = wiring.y[via_track(pins["B"])] - pad - lane_space  # below the base line's Via1
        low = high - LANE_NM
        net = groups[k][0].nodes[2]
        strap([e[0], low, e[2], e[3]], net)
        strap([x0, low, e[2], high], net)
        strap([x0, low, x1, top[1] + head], net, ("Metal1", "Metal2"))
        strap([top[0], top[1], x1, top[1] + head], net, ("Metal1", "Metal2"))
        vias("Via1", [x0, low, x1, high])
        vias("Via1", [top[0], top[1], x1, top[1] + head])
        # The strap keeps a space from other lines of VSS, so that their Via2 on the rail keep off its own.
        foot = [bottom[0], bottom[1] - pitch2, bottom[2], bottom[3]]  # two rows of Via1
        strap(foot, "VSS", ("Metal1",))
        strap([bottom[0], vss_low, bottom[2], bottom[3]], f"VSS below {d.name}")
        vias("Via1", foot)
        vias("Via2", [bottom[0], vss_low, bottom[2], vss_low + rail_width])

    # edge port resistors: the collector end on Metal1 to the npn's collector strip, the port end on a Metal3 bar out
    # to the right edge over the emitters of its net
    bars = {}
    for k, d in right.items():
        found, (near_net, port) = segments[d.name], ends(d)
        if near_net != groups[k][0].nodes[0] or len(found) % 2:
            raise ValueError(f"{d.name}: expected its collector end on the segment next to {groups[k][0].name}")
        c, near_end, far_end = terminals[k][1]["C"], box(found[0].pins["top"]), box(found[-1].pins["top"])
        link = c[1] + LANE_NM // 2  # the top of the collector's link, half a lane above the strip
        strap([c[0], c[1], near_end[2], link], near_net, ("Metal1",))
        strap([near_end[0], near_end[1], near_end[2], link], near_net, ("Metal1",))
        taken = [pins["E"] for other, pins in terminals[k + 1:] if other.model == "npn13G2" and other.nodes[2] == port]
        high = max([p[3] for p in taken] + [far_end[1] + BAR_NM])
        bars[port] = [far_end[0], min(p[1] for p in taken + [far_end]), channel.x[edge] + channel.hextension[0], high]
        design.append(rect(bars[port], "Metal3", f"bar_{port}"))
        middle = snap_up((far_end[1] + high) // 2, grid_nm)
        strap([far_end[0], far_end[1], far_end[2], high], port, ("Metal1", "Metal2"))
        vias("Via1", [far_end[0], far_end[1], far_end[2], middle])
        vias("Via2", [far_end[0], middle, far_end[2], high])
        for p in taken:
            vias("Via2", p)

    # resistors: series links on Metal1; the ends in the field to the channel or down to VSS
    for d in resistors:
        found = segments[d.name]
        for k in range(len(found) - 1):
            side = "bottom" if k % 2 == 0 else "top"
            a, b = box(found[k].pins[side]), box(found[k + 1].pins[side])
            design.append(rect([a[0], min(a[1], b[1]), b[2], max(a[3], b[3])], "Metal1", f"link_{d.name}_{k}"))
        if d.name in in_row:
            continue
        first, second = ends(d)
        metal1_pin(box(found[0].pins["top"]), first, (pitch2, pitch2))
        metal1_pin(box(found[-1].pins["top" if len(found) % 2 == 0 else "bottom"]), second, (pitch2, pitch2))

    # device row
    for d, pins in terminals:
        instance, meta = row[d.name]
        if d.model == "npn13G2":
            collector, base, emitter = d.nodes[:3]
            c, b, e = pins["C"], pins["B"], pins["E"]
            if emitter not in local:
                column(emitter, near((e[0] + e[2]) // 2, e[0] + line2, e[2] - line2), (e[1] + e[3]) // 2)
            # A diode's base joins its collector on Metal1 beside the emitter, and the collector's via keeps a
            # Metal1 space from that join. Another base has its own line there.
            half = (c[2] - c[0]) // 2
            if base == collector:
                joined = c[0] + wiring.hwidth[0]
                design.append(rect([min(b[0], c[0]) - wiring.hwidth[0], b[1], joined, c[3]], "Metal1",
                                   f"diode_{d.name}"))
                metal1_pin(c, collector, (c[0] + half - (joined + space1 + pad), half))
            else:
                metal1_pin(c, collector, (half, half))
                reach = e[0] - tech.space("Metal2", e[2] - e[0]) - pad
                centre = (b[0] + b[2]) // 2
                metal1_pin(b, base, (centre - int(instance.bbox[0][0]) + 2 * pitch2, reach - centre))
            continue
        drain, gate = d.nodes[:2]
        stripes = [moved(s, instance) for s in meta["stripes"]]
        finger, activ = moved(meta["gates"][0], instance), moved(meta["activ"], instance)
        # gate contact on the poly above the Activ
        cx, cy = (finger[0] + finger[2]) // 2, activ[3] + rules["Cnt_e"] + dev["cont"] // 2
        half, enclosure = dev["cont"] // 2, dev["metal1_enclosure_cont"]
        cont = [cx - half, cy - half, cx + half, cy + half]
        design.append(rect(cont, "Cont", f"gate_cont_{d.name}"))
        design.append(rect([finger[0], finger[3] - grid_nm, finger[2], cont[3] + rules["Cnt_d"]], "GatPoly"))
        # Metal1 over it, grown upwards to the least Metal1 area
        width = cont[2] - cont[0] + 2 * enclosure
        gate_metal = [cont[0] - enclosure, cont[1] - enclosure, cont[2] + enclosure,
                      max(cont[3] + enclosure, cont[1] - enclosure + snap_up(-(-metal1_area // width), grid_nm))]
        design.append(rect(gate_metal, "Metal1", f"gate_metal_{d.name}"))
        metal1_pin(gate_metal, gate, (pitch2 // 2, pitch2 // 2))
        # drain on the right stripe, source on the left
        metal1_pin(stripes[-1], drain, (pitch2, 2 * pitch2))
        metal1_pin(stripes[0], "VSS", (2 * pitch2, pitch2))

    # array ties down to the VSS rail, from the free tracks nearest both ends
    for instance in mims.values():
        tie = box(instance.pins["VSS"])
        k = via_track(tie)
        for end in (tie[0] + 6 * pitch2, tie[2] - 6 * pitch2):
            join(tie, column("VSS", near(end, tie[0] + pad, tie[2] - pad), wiring.y[k], k), k)

    # PMOS row: gate bars, gates and drains down to the channel, sources up into the rail
    bar = widened(wiring, 2 * pad)
    bar_track = wiring.hgrid >= bar_y
    for d in pmos:
        instance, meta = pmos_row[d.name]
        drain, gate = d.nodes[:2]
        gates = [moved(g, instance) for g in meta["gates"]]
        stripes = [moved(s, instance) for s in meta["stripes"]]
        activ = moved(meta["activ"], instance)
        # gate bar: poly under a row of contacts, Metal1 over them
        contacts = contact_row(tech, gates[0][0] + rules["Cnt_d"], gates[-1][2] - rules["Cnt_d"], bar_y)
        design.append(rect([gates[0][0], bar_y - dev["cont"] // 2 - rules["Cnt_d"], gates[-1][2],
                            activ[1] - rules["Gat_d"]], "GatPoly", f"bar_poly_{d.name}"))
        for j, c in enumerate(contacts):
            design.append(rect(c, "Cont", f"bar_cont_{d.name}_{j}"))
        enclosure = dev["metal1_enclosure_cont"]
        low = wiring.vgrid <= contacts[0][0] - enclosure + wiring.hextension[0]
        high = wiring.vgrid >= contacts[-1][2] + enclosure - wiring.hextension[0]
        design.route(grid=bar, mn=[[low, bar_track], [high, bar_track]])
        # gate via near the first source stripe, drain vias two tracks up
        bar_left, bar_right = wiring.x[low] - wiring.hextension[0], wiring.x[high] + wiring.hextension[0]
        column(gate, near((stripes[0][0] + stripes[0][2]) // 2, bar_left + pad, bar_right - pad), bar_y, bar_track)
        for stripe in stripes[1::2]:
            metal1_pin(stripe, drain, (3 * pitch2, 3 * pitch2), bar_track + 2)
        for stripe in stripes[0::2]:
            design.append(rect([stripe[0], stripe[3], stripe[2], rail_low + wiring.hwidth[0]], "Metal1"))
    design.route(grid=widened(wiring, 2 * (rail_y - rail_low)),
                 mn=[[wiring.vgrid >= row_left + wiring.hextension[0], rail_track],
                     [wiring.vgrid <= row_right - wiring.hextension[0], rail_track]])

    # MIM buses on Metal4: TOP through TopVia1 and Via4 to its track, BOT through Via4 down to the VSS rail or up
    # to the VDD track
    def riser(net, candidates, y, target):
        """A Metal4 line from a bus at height y to a Metal3 track, with Via4 and Via3 at its ends. The via goes one
        Metal5 track off the bus's centre where the centre is the track's height, since a line of no length would
        leave a Metal4 pad under the least area."""
        end = upper.y[target]
        y -= pitch2 * (y == end)
        m = choose(net, candidates, min(y, end), max(y, end), [y, end], metal4)
        design.via(grid=plate, mn=[m, upper.hgrid >= y])
        design.route(grid=upper_lines, mn=[[m, upper.hgrid >= y], [m, target]], via_tag=[False, True])
        filled("Metal4", m, [y, end])
        return m, y

    for group, instance in mims.items():
        units, report = arrays[group]
        top_net, bottom_net = units[0].nodes
        top, bottom = box(instance.pins["TOP"]), box(instance.pins["BOT"])
        quarter, centre = report["strap_nm"] // 4, (top[0] + top[2]) // 2
        found = sorted(range(top_plate.vgrid >= top[0] + quarter, (top_plate.vgrid <= top[2] - quarter) + 1),
                       key=lambda t: abs(top_plate.x[t] - centre))
        m, y = riser(top_net, [upper.vgrid >= top_plate.x[t] for t in found], (top[1] + top[3]) // 2,
                     tracks[top_net])
        design.via(grid=top_plate, mn=[top_plate.vgrid >= upper.x[m], top_plate.hgrid >= y])
        columns.append(Column(top_net, "Metal4", m, tracks[top_net]))

        target = vss_track if bottom_net == "VSS" else tracks[bottom_net]
        candidates = near((bottom[0] + bottom[2]) // 2 - 4 * pitch2, bottom[0] + pad, bottom[2] - pad)
        m, _ = riser(bottom_net, candidates, (bottom[1] + bottom[3]) // 2, target)
        if bottom_net != "VSS":
            columns.append(Column(bottom_net, "Metal4", m, target))

    # VDD track up to the VDD rail on Metal4, beyond both ends of the track
    if "VDD" in tracks:
        found = [c.m for c in columns if c.net == "VDD"]
        low, high = upper.y[tracks["VDD"]], channel.y[vdd_track]
        for centre in (wiring.x[min(found)] - 4 * pitch2, wiring.x[max(found)] + 4 * pitch2):
            m = choose("VDD", near(centre, row_left, row_right), low, high, [low, high], metal4)
            design.route(grid=upper_lines, mn=[[m, tracks["VDD"]], [m, vdd_track]], via_tag=[True, True])
            filled("Metal4", m, [low, high])
            columns.append(Column("VDD", "Metal4", m, tracks["VDD"]))

    # Metal2 lines with their vias
    for c in columns:
        if c.layer != "Metal2":
            continue
        vias = [channel.y[c.target]] + ([wiring.y[c.via1]] if c.via1 is not None else [])
        heights = vias + ([c.start] if c.start is not None else [])
        design.route(grid=wiring_lines, mn=[[c.m, wiring.hgrid <= min(heights)],
                                            [c.m, wiring.hgrid >= max(heights)]])
        filled("Metal2", c.m, vias)
        if c.via1 is not None:
            design.via(grid=wiring, mn=[c.m, c.via1])
        design.via(grid=channel, mn=[c.m, c.target])

    # channel tracks, the edge ports' out to the right edge
    for net, n in tracks.items():
        found = [c.m for c in columns if c.net == net and c.target == n]
        if not found:
            raise ValueError(f"no pin of {net} reaches its track")
        design.route(grid=channel, mn=[[min(found), n], [edge if net in EDGE_PORTS else max(found), n]])

    # supply rails along the whole block: VSS over the ring's lower side, VDD over the tie strip
    rail = widened(channel, rail_width)
    vss_rail = [[channel.vgrid >= outline[0] + channel.hextension[0], vss_track],
                [channel.vgrid <= outline[2] - channel.hextension[0], vss_track]]
    vdd_rail = [[channel.vgrid >= outline[0] + channel.hextension[0], vdd_track],
                [channel.vgrid <= outline[2] - channel.hextension[0], vdd_track]]
    design.route(grid=rail, mn=vss_rail)
    design.route(grid=rail, mn=vdd_rail)

    # ring up to the VSS rail and Metal1 rail up to the VDD rail, every 20 tracks where Metal2 is free
    for k, n, net, left, right in ((ring_track, vss_track, "VSS", outline[0], outline[2]),
                                   (rail_track, vdd_track, "VDD", row_left, row_right)):
        for centre in range(left + 5 * pitch2, right - 5 * pitch2, 20 * pitch2):
            m = wiring.vgrid >= centre
            found = lines(m, wiring.y[k], channel.y[n], [wiring.y[k], channel.y[n]])
            if not metal2.clear(found, net):
                continue
            metal2.add(found, net)
            design.route(grid=wiring_lines, mn=[[m, k], [m, wiring.hgrid >= channel.y[n]]])
            filled("Metal2", m, [wiring.y[k], channel.y[n]])
            design.via(grid=wiring, mn=[m, k])
            design.via(grid=channel, mn=[m, n])

    # PINS
    # VSS and VDD are the Metal3 rails; the VSS label on the ring's Metal1 is for the ring check.
    design.pin(name="pin_VSS", grid=rail, mn=vss_rail, netname="VSS")
    design.pin(name="pin_VDD", grid=rail, mn=vdd_rail, netname="VDD")
    design.append(Pin(xy=ring.pins["VSS"].xy, layer=["Metal1", "pin"], netname="VSS", name="pin_VSS_ring"))
    for net in EDGE_PORTS:
        if net in bars:
            x0, y0, x1, y1 = bars[net]
            design.append(Pin(xy=np.array([[channel.x[edge - 4] - channel.hextension[0], y0], [x1, y1]]),
                              layer=["Metal3", "pin"], netname=net, name=f"pin_{net}"))
        else:
            design.pin(name=f"pin_{net}", grid=channel, mn=[[edge - 4, tracks[net]], [edge, tracks[net]]],
                       netname=net)

    # EXPORT
    writer = GdsWriter(tech, natives)
    top = writer.write_design(design, CELL)
    writer.write(Path(build_dir) / "gds" / f"{CELL}.gds")
    outline = top.bbox()
    report = {"cell": CELL, "bbox_nm": [[outline.left, outline.bottom], [outline.right, outline.top]],
              "area_um2": round(outline.width() * outline.height() / 1e6, 1), "segment_most_um": SEGMENT_MOST_UM,
              "segments": {d.name: len(segments[d.name]) for d in resistors},
              "arrays": {group: found["cell"] for group, (_, found) in arrays.items()},
              "pins": {net: {"layer": design[f"pin_{net}"].layer[0], "xy": box(design[f"pin_{net}"])}
                       for net in ("VDD", "VSS") + EDGE_PORTS},
              "devices": [drawn_device(d, pmos_row | row, segments, drawn, arrays, mims)
                          for d in block.devices]}
    (Path(build_dir) / "gds" / f"{CELL}.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def drawn_device(device, placed, segments, drawn, arrays, mims):
    """A device as its placed PCells draw it, its size measured on their shapes, and the outline of its cells (of
    its whole array for a MIM unit)."""
    entry = {"name": device.name, "model": device.model, "nodes": list(device.nodes)}
    if device.model in MOS:
        instance, meta = placed[device.name]
        gates, activ = meta["gates"], meta["activ"]
        entry.update(cell=meta["cell"], size={"w_um": len(gates) * (activ[3] - activ[1]) / 1000,
                                               "l_um": (gates[0][2] - gates[0][0]) / 1000, "ng": len(gates)})
        outlines = [box(instance.bbox)]
    elif device.model == "npn13G2":
        instance, meta = placed[device.name]
        entry.update(cell=meta["cell"], size={"nx": meta["shape_counts"].get(pcell.EMWIND, 0)})
        outlines = [box(instance.bbox)]
    elif device.model == "rppd":
        bodies = [box(drawn[s.cellname]["areas"]["PolyRes"][0]["xy"]) for s in segments[device.name]]
        widths = sorted({x1 - x0 for x0, _, x1, _ in bodies})
        lengths = [(y1 - y0) / 1000 for _, y0, _, y1 in bodies]
        entry.update(size={"w_um": widths[0] / 1000 if len(widths) == 1 else None, "l_um": round(sum(lengths), 3)},
                     segments=lengths)
        outlines = [box(s.bbox) for s in segments[device.name]]
    else:
        group = next(g for g, found in arrays.items() if device in found[0])
        report = arrays[group][1]
        entry.update(cell=report["cell"], size={"w_um": report["unit_w_um"], "l_um": report["unit_l_um"]})
        outlines = [box(mims[group].bbox)]
    entry["bbox_nm"] = [[min(b[0] for b in outlines), min(b[1] for b in outlines)],
                        [max(b[2] for b in outlines), max(b[3] for b in outlines)]]
    return entry


def main():
    lna_block.command(CELL, lambda blocks, table, values, build_dir: build(
        blocks[CELL], round(float(table["guard_ring"]["activ_width_um"]) * 1000), build_dir, table))


if __name__ == "__main__":
    main()
