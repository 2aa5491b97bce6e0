#!/usr/bin/env python3
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import klayout.db as kdb  # noqa: E402
import numpy as np  # noqa: E402
from laygo2.object.database import Design  # noqa: E402
from laygo2.object.grid import CircularMapping  # noqa: E402
from laygo2.object.physical import Text  # noqa: E402

from ishlay import electromigration, params  # noqa: E402
from ishlay.layout import lna_block, pcell, rppd  # noqa: E402
from ishlay.layout.lna_block import box_of as box, cuts, pin, rect, ring_metal, stack  # noqa: E402
from ishlay.layout.export import GdsWriter  # noqa: E402
from ishlay.layout.ring import guard_ring_template  # noqa: E402
from ishlay.layout.tech import Technology  # noqa: E402

# the nets that the routing joins, in each device's pin order
NETS = {"Q2": ("c2", "C1", "e2a", "VSS"), "R2E": ("e2a", "OUT", "VSS"), "RC2": ("VDD", "c2", "VSS"),
        "RSD": ("SREF", "iref", "VSS"), "RISO": ("iref", "sb", "VSS"), "SINK": ("OUT", "OUT", "sb", "VSS"),
        "QRS": ("iref", "sb", "ers", "VSS"), "RRS": ("ers", "ehs", "VSS"), "RHS": ("ehs", "VSS", "VSS"),
        "CPD": ("c2", "sb"), "CREF": ("iref", "VSS")}
RESISTORS = ("R2E", "RC2", "RSD", "RISO", "RRS", "RHS")












def upright(grid, width):
    """A copy of a routing grid whose vertical lines are width nm wide."""
    wide = grid.copy()
    wide.vwidth = CircularMapping([width])
    return wide


def drawn(gds, cell, tech, layer):
    """Merged shapes of one layer of a drawn cell, in the cell's own coordinates."""
    layout = kdb.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*tech.gds_layer(layer))
    return kdb.Region() if index is None else kdb.Region(layout.cell(cell).begin_shapes_rec(index)).merged()


def clear(region, area):
    return (region & kdb.Region(kdb.Box(*(int(v) for v in area)))).is_empty()




def base_tracks(grid, base, row, sink_metal1, sink_metal2, top, pad, spaces):
    """Metal2 tracks over the sink's base strap where a via on row, its Metal1 cover and a column from it up to top
    keep the spaces to the sink's own Metal1 and Metal2."""
    x0, y0, x1, y1 = base
    y = int(grid.y[row])
    strap = kdb.Region(kdb.Box(x0, min(y0, y - pad), x1, max(y1, y + pad)))
    found = []
    for m in range(grid.vgrid >= x0 + pad, (grid.vgrid <= x1 - pad) + 1):
        x = int(grid.x[m])
        reach1, reach2 = pad + spaces["Metal1"], pad + spaces["Metal2"]
        landing = sink_metal1 & kdb.Region(kdb.Box(x - reach1, y - reach1, x + reach1, y + reach1))
        if (landing - strap).is_empty() and clear(sink_metal2, [x - reach2, y - reach2, x + reach2, top]):
            found.append(m)
    return found


def build(block, lna_values, table, build_dir):
    tech = Technology()
    placement = tech.grids["placement"]
    wiring = tech.grids["routing_Metal1_Metal2"]
    channel = tech.grids["routing_Metal2_Metal3"]  # Metal2 tracks as wiring's, Metal3 rows of their own
    grid_nm = tech.params["grid_nm"]
    dev = tech.params["device"]
    pad = rppd.via_half(wiring)
    spaces = {metal["name"]: metal["space"] for metal in tech.params["metals"]}
    gap = -(-max(dev["salblock_space"], dev["extblock_space"], dev["psd_space"]) // grid_nm) * grid_nm
    ring_width = round(float(table["guard_ring"]["activ_width_um"]) * 1000)
    ring_margin = round(float(table["guard_ring"]["margin_um"]) * 1000)
    pcells = Path(build_dir) / "pcells"

    # the block as the layout draws it, a capacitor array standing for its units
    devices = {device.name: device for device in block.devices}
    groups = lna_block.mim_groups(block)
    devices.update({name: units[0] for name, units in groups.items()})
    missing = sorted(set(NETS) - set(devices))
    if missing:
        raise ValueError(f"the block has no {', '.join(missing)}; the layout draws the active pull-down follower "
                         f"with the sink's own reference")
    for name, nets in NETS.items():
        if devices[name].nodes != nets:
            raise ValueError(f"{name} joins {devices[name].nodes}, the layout routes {nets}")
    units = {unit.name for name in NETS if name in groups for unit in groups[name]}
    extra = sorted(set(devices) - set(NETS) - units)
    if extra:
        raise ValueError(f"the layout does not draw {', '.join(extra)} of the block")

    # line widths and cut counts
    # Q2 carries the sink's current, the reference's times the ratio, and every path of it is sized for the
    # sink's own margin, on the larger of the drawn and the sized reference.
    mirror = params.hbt_mirror(table)
    reference_ma = max(lna_values["follower"]["sink_ref_ma"], mirror.current_ma)
    follower_ma = mirror.margin * mirror.ratio * reference_ma
    width_c2 = electromigration.line_width("Metal2", follower_ma, wiring.vwidth[0], 2 * grid_nm)
    width_rail = electromigration.line_width("Metal3", follower_ma, wiring.vwidth[0], 2 * grid_nm)
    needed = {via: electromigration.cut_count(via, follower_ma) for via in ("Via1", "Via2")}
    for name in ("R2E", "RC2"):
        if electromigration.RPPD_MA_UM * devices[name].size["w_um"] < follower_ma:
            raise ValueError(f"{name} {devices[name].size['w_um']:g} um wide does not carry {follower_ma:g} mA")
    # the RF output runs on TopMetal2 as wide as a line may be without the wide-line space
    width_out = next(rule["width"] for rule in tech.params["rules"]["wide_space"] if rule["layer"] == "TopMetal2")

    # DEVICES
    sink_report = lna_block.read_report(build_dir, "hbt_mirror")
    if sink_report["ratio"] != devices["SINK"].size["ratio"]:
        raise ValueError(f"the drawn hbt_mirror has a ratio of {sink_report['ratio']}, the block "
                         f"{devices['SINK'].size['ratio']}; draw hbt_mirror again")
    sink_report["pins"] = lna_block.gds_pins(sink_report["gds"], "hbt_mirror")
    sink_metal = {layer: drawn(sink_report["gds"], "hbt_mirror", tech, layer) for layer in ("Metal1", "Metal2")}
    q2_meta = pcell.npn13g2(devices["Q2"].size["nx"], pcells)
    layer_names = {tuple(v): (name, purpose) for name, purposes in tech.layermap.items()
                   for purpose, v in purposes.items()}
    resistors = {name: rppd.device(devices[name].size["w_um"], devices[name].size["l_um"], pcells,
                                   devices[name].model) for name in RESISTORS}
    qrs_meta = pcell.npn13g2(devices["QRS"].size["nx"], pcells)
    arrays = {name: lna_block.draw_array(f"lna_follower_{name.lower()}", groups[name], build_dir, table=table)
              for name in ("CPD", "CREF")}
    design = Design(name="lna_follower", libname="ishlay")

    def place(template, name, corner, vector=(0, 0)):
        """Places a template with its outline's lower-left corner at a placed corner (mn) plus a vector (nm)."""
        vector = np.asarray(vector)
        if np.any(vector % grid_nm):
            raise ValueError(f"{name} {vector} nm from its corner is off the placement grid")
        instance = template.generate(name=name)
        design.place(inst=instance, grid=placement, mn=np.asarray(corner) + vector // grid_nm)
        return instance

    def lift(name, y):
        """The least rise above y that puts the centre of a resistor's lower end on a Metal1 track."""
        (_, low), (_, high) = resistors[name]["ends"]["bottom"]
        centre = (low + high) // 2
        return wiring.y[wiring.hgrid >= y + centre] - centre - y

    def height(name):
        return resistors[name]["bbox"][1][1] - resistors[name]["bbox"][0][1]

    # PLACEMENT
    # The sink sits at its own origin, so that its tracks are the block's.
    sink = place(lna_block.template(sink_report), "SINK", placement.mn(sink_report["bbox_nm"][0]))
    sx0, _, _, sy1 = box(sink.bbox)
    iref_pin, base_pin = box(sink.pins["IREF"]), box(sink.pins["BASE"])

    # R2E above the sink's left end, the centre of its lower end on a Metal1 track
    r2e = place(rppd.template(resistors["R2E"]), "R2E", placement.mn.top_left(sink), [0, lift("R2E", sy1 + gap)])

    def rows(meta, lowest, name):
        """The least rise above lowest that puts an npn's collector and base vias on Metal1 tracks, with the two
        tracks. The collector via keeps the Metal1 and Metal2 spaces to the emitter below it. The base via takes a
        track at or below the base's centre and keeps them too, so that its cover grows away from the emitter."""
        template = pcell.native_template(meta, layer_names)
        collector, base, emitter = (box(template.pins()[pin]) for pin in ("C", "B", "E"))
        contacts = [box(area["xy"]) for area in meta["areas"]["Metal1"]
                    if base[3] < area["xy"][0][1] and area["xy"][1][1] < collector[1]]
        emitter_metal1 = [min(c[1] for c in contacts), max(c[3] for c in contacts)]
        emitter_space = tech.space("Metal2", emitter[3] - emitter[1])
        for rise in range(0, tech.metal("Metal1")["pitch"], grid_nm):
            y = lowest + rise
            collector_row = wiring.hgrid >= y + max(collector[1], emitter[3] + emitter_space,
                                                    emitter_metal1[1] + spaces["Metal1"]) + pad
            base_row = wiring.hgrid <= y + min((base[1] + base[3]) // 2, emitter[1] - emitter_space - pad,
                                               emitter_metal1[0] - spaces["Metal1"] - pad)
            if wiring.y[collector_row] <= y + collector[3] - pad and wiring.y[base_row] + pad >= y + base[1]:
                return template, rise, collector_row, base_row
        raise ValueError(f"no rise of {name} puts its collector and base vias on Metal1 tracks")

    # Q2 above R2E, lifted until its collector and base vias sit on Metal1 tracks
    q2_template, rise, collector_row, base_row = rows(q2_meta, box(r2e.bbox)[3] + gap, "Q2")
    q2 = place(q2_template, "Q2", placement.mn.top_left(r2e), [0, gap + rise])
    collector, base, emitter = (box(q2.pins[name]) for name in ("C", "B", "E"))

    # the capacitor arrays either side of the reference's column, so that iref runs straight up between them
    iref_columns = [m for m in range(wiring.vgrid >= iref_pin[0] - pad, (wiring.vgrid <= iref_pin[2] + pad) + 1)
                    if not clear(sink_metal["Metal2"], [wiring.x[m] - 1, iref_pin[1], wiring.x[m] + 1, iref_pin[3]])]
    if not iref_columns:
        raise ValueError("no Metal2 column of the sink's reference lies under its IREF line")
    iref_column = min(iref_columns, key=lambda m: abs(wiring.x[m] - (iref_pin[0] + iref_pin[2]) // 2))
    iref_x = wiring.x[iref_column]
    array_gap = arrays["CPD"]["gap_nm"]["x"]
    (cx0, _), (cx1, _) = arrays["CPD"]["bbox_nm"]
    cpd_x = (iref_x - array_gap // 2 - (cx1 - cx0)) // grid_nm * grid_nm
    (bx0, _), (bx1, _) = arrays["CPD"]["pins"]["BOT"]["xy"]
    bot_span = [cpd_x + bx0 - cx0, cpd_x + bx1 - cx0]

    # sb drops onto the sink's base strap between two devices, under CPD's bottom-plate bus and right of Q2
    r2e_box, q2_box = box(r2e.bbox), box(q2.bbox)
    candidates = [m for m in base_tracks(wiring, base_pin, wiring.hgrid <= (base_pin[1] + base_pin[3]) // 2,
                                         sink_metal["Metal1"], sink_metal["Metal2"], sy1, pad, spaces)
                  if max(r2e_box[2], q2_box[2]) + tech.space("Metal2", width_c2) + pad <= wiring.x[m]
                  and bot_span[0] + pad <= wiring.x[m] <= bot_span[1] - pad]
    if not candidates:
        raise ValueError("no Metal2 track reaches the sink's base strap under CPD's bottom-plate bus")
    sb_column = candidates[-1]
    sb_x = wiring.x[sb_column]

    # RISO in the band between the sb and iref columns, its lower end on a Metal1 track
    riso_width = resistors["RISO"]["bbox"][1][0] - resistors["RISO"]["bbox"][0][0]
    riso_x = (sb_x + iref_x - riso_width) // 2 // grid_nm * grid_nm
    riso = place(rppd.template(resistors["RISO"]), "RISO", placement.mn.top_left(sink),
                 [riso_x - sx0, lift("RISO", sy1 + gap)])

    # the sink's own reference right of the iref column: QRS, RRS and RHS side by side, each resistor's lower end
    # on a Metal1 track
    qrs_x = -(-(iref_x + pad + spaces["Metal2"] + gap) // grid_nm) * grid_nm
    qrs = place(pcell.native_template(qrs_meta, layer_names), "QRS", placement.mn.top_left(sink), [qrs_x - sx0, gap])
    # QRS's bars are narrower than a via's pad, so the collector's via stands on the first Metal1 track that keeps
    # the spaces to the emitter and its cover grows up from the bar, and the base's on the last such track below
    qrs_c, qrs_b, qrs_e = (box(qrs.pins[name]) for name in ("C", "B", "E"))
    qrs_metal1 = [box(area["xy"]) for area in qrs_meta["areas"]["Metal1"]]
    inner = [b for b in qrs_metal1 if qrs_b[3] - box(qrs.bbox)[1] < b[1] and b[3] < qrs_c[1] - box(qrs.bbox)[1]]
    low_m1, high_m1 = (box(qrs.bbox)[1] + min(b[1] for b in inner), box(qrs.bbox)[1] + max(b[3] for b in inner))
    emitter_space_rs = tech.space("Metal2", qrs_e[3] - qrs_e[1])
    collector_row_rs = wiring.hgrid >= max(qrs_c[1], qrs_e[3] + emitter_space_rs, high_m1 + spaces["Metal1"]) + pad
    base_row_rs = wiring.hgrid <= min(qrs_b[3], qrs_e[1] - emitter_space_rs, low_m1 - spaces["Metal1"]) - pad
    rrs = place(rppd.template(resistors["RRS"]), "RRS", placement.mn.top_left(sink),
                [box(qrs.bbox)[2] + gap - sx0, lift("RRS", sy1 + gap)])
    rhs = place(rppd.template(resistors["RHS"]), "RHS", placement.mn.top_left(sink),
                [box(rrs.bbox)[2] + gap - sx0, lift("RHS", sy1 + gap)])

    # CPD and CREF above the band
    tallest = max((q2, riso, qrs, rrs, rhs), key=lambda instance: box(instance.bbox)[3])
    cpd = place(lna_block.template(arrays["CPD"]), "CPD", placement.mn.top_left(tallest),
                [cpd_x - box(tallest.bbox)[0], gap])
    cref = place(lna_block.template(arrays["CREF"]), "CREF", placement.mn.bottom_right(cpd), [array_gap, 0])

    # RC2 and RSD in the top-left corners of CPD and CREF, under the ends of their top-plate buses, each with its
    # lower end on a Metal1 track
    def corner(name, array):
        drop = height(name) + gap
        return place(rppd.template(resistors[name]), name, placement.mn.top_left(array),
                     [0, lift(name, box(array.bbox)[3] - drop) - drop])

    rc2 = corner("RC2", cpd)
    rsd = corner("RSD", cref)

    # the block's ring around every device
    parts = [box(item.bbox) for item in (sink, r2e, q2, riso, cpd, cref, rc2, rsd, qrs, rrs, rhs)]
    inner = [[min(p[0] for p in parts) - ring_margin, min(p[1] for p in parts) - ring_margin],
             [max(p[2] for p in parts) + ring_margin, max(p[3] for p in parts) + ring_margin]]
    ring_template = guard_ring_template(tech)
    ring_params = {"inner": inner, "activ_width": ring_width}
    design.append(ring_template.generate(name="ring", params=ring_params))
    ox0, oy0, ox1, oy1 = box(ring_template.bbox(params=ring_params))
    sides = ring_metal(tech, inner, ring_width)

    # ROUTING
    def bar(end, row):
        """Vias on every Metal2 track over a device's Metal1 bar, on one Metal1 track, with the Metal1 cover and
        a Metal2 strap over their pads."""
        x0, y0, x1, y1 = end
        columns = list(range(wiring.vgrid >= x0 + pad, (wiring.vgrid <= x1 - pad) + 1))
        for m in columns:
            design.via(grid=wiring, mn=[m, row])
        y = wiring.y[row]
        rect(design, "Metal1", [min(x0, wiring.x[columns[0]] - pad), min(y0, y - pad),
                                max(x1, wiring.x[columns[-1]] + pad), max(y1, y + pad)])
        strap = [wiring.x[columns[0]] - pad, y - pad, wiring.x[columns[-1]] + pad, y + pad]
        rect(design, "Metal2", strap)
        return columns, strap

    # c2: Q2's collector up to RC2's lower end
    # Each end of the line spreads into a Metal2 plate as deep as the line is wide, because a strap over a bar
    # would carry the collector current along its length.
    collector_vias, collector_strap = bar(collector, collector_row)
    rc2_row = rppd.track(wiring, rc2.pins["bottom"])
    rc2_vias, rc2_strap = bar(box(rc2.pins["bottom"]), rc2_row)
    collector_plate = [*collector_strap[:3], collector_strap[3] + width_c2]
    rc2_plate = [rc2_strap[0], rc2_strap[1] - width_c2, *rc2_strap[2:]]
    for plate in (collector_plate, rc2_plate):
        rect(design, "Metal2", plate)
    c2_column = wiring.vgrid >= max(collector_plate[0], rc2_plate[0]) + width_c2 // 2
    design.route(grid=upright(wiring, width_c2), mn=[[c2_column, collector_row], [c2_column, rc2_row]])

    # c2 to CPD's top-plate bus, on Metal1 from RC2's lower end to a stack at the bus's left end
    def top_stack(array, row):
        top_bus = box(array.pins["TOP"])
        side = max(tech.metal("TopMetal1")["width"], tech.via("TopVia1")["cut"] + 2 * tech.via("TopVia1")[
            "enclosure_above"])
        y = wiring.y[row]
        area = [top_bus[0], y - side // 2, top_bus[0] + side, y + side // 2]
        if area[1] < top_bus[1] or area[3] > top_bus[3]:
            raise ValueError(f"the stack to {array.name}'s top-plate bus does not lie under the bus")
        stack(design, tech, "Metal1", "TopMetal1", area)
        return area

    cpd_stack = top_stack(cpd, rc2_row)
    design.route(grid=wiring, mn=[[rc2_vias[-1], rc2_row], [wiring.vgrid <= cpd_stack[0] + pad, rc2_row]])

    # VDD: RC2's upper end up to the rail along the top edge
    _, vdd_strap = bar(box(rc2.pins["top"]), rppd.track(wiring, rc2.pins["top"]))
    vdd_rail = [ox0, min(vdd_strap[1], oy1 - width_rail), ox1, oy1]
    rect(design, "Metal3", vdd_rail)
    vdd_cuts = cuts(design, tech, "Via2", vdd_strap)

    # e2a: R2E's upper end up to Q2's emitter strap, on a Metal2 column every other track
    # The columns keep the Metal2 space from the base via at the strap's left end.
    r2e_high = box(r2e.pins["top"])
    r2e_high_row = rppd.track(wiring, r2e.pins["top"])
    r2e_high_vias, _ = bar(r2e_high, r2e_high_row)
    base_column = wiring.vgrid >= base[0] + pad
    first = wiring.vgrid >= max(emitter[0] + pad, wiring.x[base_column] + 2 * pad + spaces["Metal2"])
    emitter_columns = [m for m in range(first, (wiring.vgrid <= emitter[2] - pad) + 1, 2) if m in r2e_high_vias]
    emitter_row = rppd.track(wiring, q2.pins["E"])
    for m in emitter_columns:
        design.route(grid=wiring, mn=[[m, r2e_high_row], [m, emitter_row]])

    # Magic joins all of an npn13G2's emitter current to its net at one point, the label's where the net has one.
    # The columns feed Q2's emitter strap along its length, so the label stands at the strap's centre.
    strap = box(q2.pins["E"])
    design.append(Text(xy=np.array([(strap[0] + strap[2]) // 2 // grid_nm * grid_nm,
                                    (strap[1] + strap[3]) // 2 // grid_nm * grid_nm]),
                       layer=["Metal2", "text"], text="e2a"))

    # OUT: R2E's lower end on Metal3 down into the sink's IOUT bus, and a stack from there up to the TopMetal2 line
    r2e_low = box(r2e.pins["bottom"])
    r2e_low_vias, out_strap = bar(r2e_low, rppd.track(wiring, r2e.pins["bottom"]))
    out_cuts = cuts(design, tech, "Via2", out_strap)
    iout = box(sink.pins["IOUT"])
    out_plate = [out_strap[0], iout[1], out_strap[2], out_strap[3]]
    if out_plate[2] < iout[0] + width_rail:
        raise ValueError("R2E's lower end does not reach over the sink's IOUT bus")
    rect(design, "Metal3", out_plate)
    middle = (out_plate[1] + out_plate[3]) // 2 // grid_nm * grid_nm
    out_line = [out_plate[0], middle - width_out // 2, ox1, middle + width_out // 2]
    if out_line[1] < out_plate[1]:
        raise ValueError("the OUT stack is taller than the Metal3 under it")
    stack(design, tech, "Metal3", "TopMetal2", [out_plate[0], out_line[1], out_plate[2], out_line[3]])
    rect(design, "TopMetal2", out_line)

    # C1: Q2's base via at the strap's left end and a Metal2 stub to the left edge
    design.via(grid=wiring, mn=[base_column, base_row])
    bx, by = wiring.x[base_column], wiring.y[base_row]
    rect(design, "Metal1", [base[0], min(base[1], by - pad), bx + pad, max(base[3], by + pad)])
    c1_stub = [ox0, by - pad, bx + pad, by + pad]
    rect(design, "Metal2", c1_stub)

    # sb: CPD's bottom-plate bus down through the band onto the sink's base strap
    sink_base_row = wiring.hgrid <= (base_pin[1] + base_pin[3]) // 2
    design.via(grid=wiring, mn=[sb_column, sink_base_row])
    sy = wiring.y[sink_base_row]
    rect(design, "Metal1", [sb_x - pad, min(base_pin[1], sy - pad), sb_x + pad, max(base_pin[3], sy + pad)])
    cpd_bus = box(cpd.pins["BOT"])
    sb_stack = [sb_x - pad, cpd_bus[1], sb_x + pad, cpd_bus[1] + 2 * (2 * pad + spaces["Metal2"]) - 2 * pad]
    stack(design, tech, "Metal2", "Metal5", sb_stack)
    design.route(grid=wiring, mn=[[sb_column, sink_base_row], [sb_column, wiring.hgrid <= sb_stack[3] - pad]])

    # the hbt_mirror's own reference joins the outputs: its IREF bus bridged onto the IOUT bus on Metal3
    iout_pin = box(sink.pins["IOUT"])
    low_bus, high_bus = sorted((iref_pin, iout_pin), key=lambda b: b[1])
    rect(design, "Metal3", [max(iref_pin[0], iout_pin[0]), low_bus[3], min(iref_pin[2], iout_pin[2]), high_bus[1]])

    # iref: a column above the sink over the reference's, up between the arrays to RSD's lower end, with RISO,
    # QRS's collector and CREF's top plates on it
    rsd_row = rppd.track(wiring, rsd.pins["bottom"])
    riso_low_row = rppd.track(wiring, riso.pins["bottom"])
    iref_low = min(riso_low_row, collector_row_rs)
    if wiring.y[iref_low] - pad < sy1:
        raise ValueError("the iref column would reach into the sink, whose reference column is OUT's")
    design.route(grid=wiring, mn=[[iref_column, iref_low], [iref_column, rsd_row]])
    cref_stack = top_stack(cref, rsd_row)
    design.route(grid=wiring, mn=[[iref_column, rsd_row], [wiring.vgrid <= cref_stack[0] + pad, rsd_row]],
                 via_tag=[True, False])
    riso_high_row = rppd.track(wiring, riso.pins["top"])
    design.route(grid=wiring, mn=[[wiring.vgrid <= box(riso.pins["bottom"])[0] + pad, riso_low_row],
                                  [iref_column, riso_low_row]], via_tag=[False, True])
    design.route(grid=wiring, mn=[[sb_column, riso_high_row],
                                  [wiring.vgrid >= box(riso.pins["top"])[2] - pad, riso_high_row]],
                 via_tag=[True, False])

    # SREF: RSD's upper end up to the top edge
    rsd_high = box(rsd.pins["top"])
    sref_column = wiring.vgrid >= (rsd_high[0] + rsd_high[2]) // 2
    sref_row = rppd.track(wiring, rsd.pins["top"])
    design.via(grid=wiring, mn=[sref_column, sref_row])
    sx = wiring.x[sref_column]
    rect(design, "Metal1", [min(rsd_high[0], sx - pad), min(rsd_high[1], wiring.y[sref_row] - pad),
                            max(rsd_high[2], sx + pad), max(rsd_high[3], wiring.y[sref_row] + pad)])
    sref_line = [sx - pad, wiring.y[sref_row] - pad, sx + pad, oy1]
    rect(design, "Metal2", sref_line)

    # the sink's own reference
    # Every path leaves QRS on Metal2 from a via on its bar: the collector to the iref column, the emitter to
    # RRS's lower end, and the base down to a Metal3 line that runs over the iref column and RISO into the sb
    # column. RRS's upper end reaches RHS's on Metal2, and RHS's lower end drops on Metal1 onto the sink's ring.
    def landing(end, m, n):
        """A via on a Metal1 bar or resistor end at column m and Metal1 track n, with the cover over its pad."""
        design.via(grid=wiring, mn=[m, n])
        x, y = wiring.x[m], wiring.y[n]
        rect(design, "Metal1", [min(end[0], x - pad), min(end[1], y - pad), max(end[2], x + pad),
                                max(end[3], y + pad)])
        return x, y

    def metal2(x0, y0, x1, y1):
        rect(design, "Metal2", [min(x0, x1) - pad, min(y0, y1) - pad, max(x0, x1) + pad, max(y0, y1) + pad])

    qrs_columns = list(range(wiring.vgrid >= qrs_c[0] + pad, (wiring.vgrid <= qrs_c[2] - pad) + 1, 2))
    if len(qrs_columns) < 2:
        raise ValueError("QRS's collector bar holds fewer than two Metal2 vias")
    cx, cy = landing(qrs_c, qrs_columns[0], collector_row_rs)
    metal2(iref_x, cy, cx, cy)

    # the emitter is a Metal2 pad of the PCell's own
    ey = (qrs_e[1] + qrs_e[3]) // 2 // grid_nm * grid_nm
    rrs_low, rrs_high, rhs_high = (box(item) for item in (rrs.pins["bottom"], rrs.pins["top"], rhs.pins["top"]))
    rrs_column = wiring.vgrid >= (rrs_low[0] + rrs_low[2]) // 2
    rx, ry = landing(rrs_low, rrs_column, rppd.track(wiring, rrs.pins["bottom"]))
    metal2(qrs_e[2] - pad, ey, rx, ey)
    metal2(rx, ey, rx, ry)

    _, rty = landing(rrs_high, rrs_column, rppd.track(wiring, rrs.pins["top"]))
    hx, hy = landing(rhs_high, wiring.vgrid >= (rhs_high[0] + rhs_high[2]) // 2, rppd.track(wiring, rhs.pins["top"]))
    metal2(rx, rty, rx, hy)
    metal2(rx, hy, hx, hy)

    rhs_low = box(rhs.pins["bottom"])
    ring_under = sink_metal["Metal1"] & kdb.Region(kdb.Box(rhs_low[0], sy1 - 2 * ring_width, rhs_low[2], sy1))
    if ring_under.is_empty():
        raise ValueError("no Metal1 of the sink's ring lies under RHS's lower end")
    rect(design, "Metal1", [rhs_low[0], ring_under.bbox().top - ring_width // 2, rhs_low[2], rhs_low[3]])

    bx_rs, by_rs = landing(qrs_b, qrs_columns[0], base_row_rs)
    base_line = channel.hgrid <= by_rs - pad
    metal2(bx_rs, by_rs, bx_rs, channel.y[base_line])
    design.via(grid=channel, mn=[qrs_columns[0], base_line])
    design.route(grid=channel, mn=[[sb_column, base_line], [qrs_columns[0], base_line]], via_tag=[True, False])

    # VSS: the ring's lower side and the sink's Metal3 strap on one rail along the bottom edge, CREF's bottom
    # plates to its tie, and both arrays' ties to the ring
    vss_pin = box(sink.pins["VSS"])
    vss_rail = [ox0, oy0, ox1, vss_pin[3]]
    rect(design, "Metal3", vss_rail)
    ring_foot = [sides["left"][2], sides["bottom"][1], sides["right"][0], sides["bottom"][3]]
    rect(design, "Metal2", ring_foot)
    cuts(design, tech, "Via1", ring_foot)
    cuts(design, tech, "Via2", ring_foot)
    cref_bus, cref_tie, cpd_tie = box(cref.pins["BOT"]), box(cref.pins["VSS"]), box(cpd.pins["VSS"])
    side = 2 * (2 * pad + spaces["Metal2"]) - 2 * pad
    cref_foot = [cref_bus[0], cref_bus[1], cref_bus[0] + side, cref_bus[1] + side]
    stack(design, tech, "Metal1", "Metal5", cref_foot)
    rect(design, "Metal1", [cref_foot[0], cref_tie[1], cref_foot[2], cref_foot[3]])
    rect(design, "Metal1", [sides["left"][0], cpd_tie[1], cpd_tie[0], cpd_tie[3]])
    rect(design, "Metal1", [cpd_tie[2], cpd_tie[1], cref_tie[0], cref_tie[3]])
    rect(design, "Metal1", [cref_tie[2], cref_tie[1], sides["right"][2], cref_tie[3]])

    # current checks
    carried = {"Via1 on Q2's collector": len(collector_vias) >= needed["Via1"],
               "Via1 on RC2's ends": len(rc2_vias) >= needed["Via1"],
               "Via1 on R2E's ends": min(len(r2e_high_vias), len(r2e_low_vias)) >= needed["Via1"],
               "Via2 on R2E's lower end and RC2's upper end": min(out_cuts, vdd_cuts) >= needed["Via2"],
               "emitter columns": len(emitter_columns) * electromigration.line_limit("Metal2", wiring.vwidth[0])
               >= follower_ma,
               "OUT into the IOUT bus": electromigration.line_limit("Metal3", out_plate[2] - iout[0]) >= follower_ma,
               "VSS rail": electromigration.line_limit("Metal3", vss_rail[3] - vss_rail[1]) >= follower_ma}
    short = [name for name, passed in carried.items() if not passed]
    if short:
        raise ValueError(f"the paths of Q2 do not carry {follower_ma:g} mA through the {', '.join(short)}")

    # PINS
    pin(design, "C1", "Metal2", c1_stub)
    pin(design, "SREF", "Metal2", [sref_line[0], sides["top"][1], sref_line[2], oy1])
    pin(design, "OUT", "TopMetal2", [sides["right"][0], out_line[1], ox1, out_line[3]])
    pin(design, "VDD", "Metal3", vdd_rail)
    pin(design, "VSS", "Metal3", vss_rail)
    # VSS is the rail, and the label on the ring is for the ring check
    pin(design, "VSS", "Metal1", sides["bottom"], name="pin_VSS_ring")

    # EXPORT
    natives = {meta["cell"]: meta["gds"] for meta in resistors.values()}
    natives.update({report["cell"]: report["gds"] for report in arrays.values()})
    natives.update({q2_meta["cell"]: q2_meta["gds"], qrs_meta["cell"]: qrs_meta["gds"],
                    "hbt_mirror": sink_report["gds"]})
    writer = GdsWriter(tech, natives)
    top = writer.write_design(design, "lna_follower")
    writer.write(Path(build_dir) / "gds" / "lna_follower.gds")
    outline = top.bbox()
    cells = {"Q2": q2_meta["cell"], "QRS": qrs_meta["cell"], "SINK": "hbt_mirror",
             **{name: meta["cell"] for name, meta in resistors.items()}}
    cells.update({unit.name: arrays[group]["cell"] for group, units in groups.items() for unit in units})
    report = {"cell": "lna_follower", "bbox_nm": [[outline.left, outline.bottom], [outline.right, outline.top]],
              "area_um2": outline.width() * outline.height() / 1e6,
              "devices": [{"name": device.name, "model": device.model, "cell": cells[device.name], **device.size}
                          for device in block.devices],
              "design_current_ma": follower_ma, "line_width_nm": {"c2": width_c2, "rails": width_rail,
                                                                 "OUT": width_out},
              "cuts": {"Via1 on Q2's collector": len(collector_vias), "Via1 on RC2's ends": len(rc2_vias),
                       "Via1 on R2E's ends": len(r2e_low_vias), "Via2 on R2E's lower end": out_cuts,
                       "Via2 on RC2's upper end": vdd_cuts},
              "emitter_columns": len(emitter_columns),
              "ring_inner_nm": inner}
    (Path(build_dir) / "gds" / "lna_follower.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def main():
    lna_block.command("lna_follower", lambda blocks, table, values, build_dir: build(
        blocks["lna_follower"], values, table, build_dir))


if __name__ == "__main__":
    main()
