#!/usr/bin/env python3
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402
from laygo2.object.database import Design  # noqa: E402
from laygo2.object.physical import Text  # noqa: E402

from ishlay.layout import lna_block, rppd  # noqa: E402
from ishlay.layout.lna_block import box_of, cuts, pin, rect, ring_metal, stack  # noqa: E402
from ishlay.layout.export import GdsWriter  # noqa: E402
from ishlay.layout.ring import guard_ring_template  # noqa: E402
from ishlay.layout.tech import Technology  # noqa: E402

GAP_NM = 1000        # between a device's outline and a ring or another device
BUS_NM = 3000        # the VDD rail, on Metal3
C1_NM = 1000         # the collector's Metal2 bar, 1.6 times what Q1's current needs
HOP_NM = 100         # the collector's Via1 beyond Q1's outline
FINGER_NM = 4000     # the base's fingers below Q1, each narrower than a wide line
FINGER_GAP_NM = 1000
PORT_NM = 3000       # the BASE port bar
PLATE_NM = 6000      # the emitter's TopMetal1 plate over Q1
X1_NM = 2000         # the bar from Rdeg's lower end to Cdeg's bottom plates
WIDE_NM = 10005      # wider than the kit's widest metal-spacing class
LINK_NM = 2000       # Metal1 links between the rings
E_METALS = ("Metal3", "Metal4", "Metal5")  # the emitter bar from Rdeg over Q1's ring into its strap












def place(design, grid, template, name, corner):
    """Places a template with its outline's lower-left corner at corner (nm, on the placement grid)."""
    instance = template.generate(name=name)
    (bx0, by0), _ = np.asarray(template.bbox())
    at = np.array(corner) - np.array([bx0, by0])
    mn = grid.mn(at)
    if mn is None or not np.array_equal(grid[mn], at):
        raise ValueError(f"{name} at {corner} is off the placement grid")
    design.place(inst=instance, grid=grid, mn=mn)
    return instance


def outline(instance):
    return box_of(instance.bbox)


def snap(value, grid_nm):
    return value // grid_nm * grid_nm


def ring(design, tech, name, inner, width):
    instance = guard_ring_template(tech).generate(name=name, params={"inner": inner, "activ_width": width})
    design.append(instance)
    return instance




def paths(tech, x1_port, base_port, rdeg_bottom, rdeg_top, emitter, base):
    """Q1's paths for the own path measurement (ishlay.measure.paths): each wire from a port or a resistor's
    end to Q1's taps, in the metals that carry it. Rdeg's body is the schematic's, so the emitter path stops at
    its ends."""
    def port(layer, box):
        return {"layer": layer, "within": box, "kind": "equipotential"}

    def taps(box):
        return {"cuts": "Via1", "within": box, "layer": "Metal2", "kind": "uniform"}

    upper = lna_block.metals_between(tech, "Metal2", "TopMetal1")
    return {
        "x1_to_rdeg": {"about": "the X1 port to Rdeg's lower end", "layers": upper,
                       "source": port("TopMetal1", x1_port), "sink": taps(rdeg_bottom)},
        "rdeg_to_emitters": {"about": "Rdeg's upper end to Q1's emitters", "layers": upper,
                             "source": taps(rdeg_top), "sink": taps(emitter)},
        "base_to_port": {"about": "Q1's base band to the BASE port, where Cb lands", "layers": upper,
                         "source": port("TopMetal1", base_port), "sink": taps(base)}}


def build(block, table, build_dir):
    tech = Technology()
    placement = tech.grids["placement"]
    grid_nm = tech.params["grid_nm"]
    dev = tech.params["device"]
    pcells = Path(build_dir) / "pcells"
    devices = {device.name: device for device in block.devices}
    ring_width = round(float(table["guard_ring"]["activ_width_um"]) * 1000)
    ring_margin = round(float(table["guard_ring"]["margin_um"]) * 1000)
    ring_reach = 2 * dev["psd_enclosure_activ"] + ring_width  # from a ring's inner box to its outline

    # DEVICES
    lna_block.prefetch(block, build_dir)
    # Q1 is the hbt_array primitive, drawn from the same parameters as the schematic's.
    array = lna_block.read_report(build_dir, "hbt_array")
    q1 = devices["Q1"].size
    if (array["count"], array["nx"]) != (q1["count"], q1["nx"]):
        raise ValueError(f"the drawn hbt_array has {array['count']} devices of Nx={array['nx']}, the block "
                         f"{q1['count']} of Nx={q1['nx']}")
    array["pins"] = lna_block.gds_pins(array["gds"], "hbt_array")
    resistors = {name: rppd.device(devices[name].size["w_um"], devices[name].size["l_um"], pcells)
                 for name in ("RE", "RDEG", "RL")}
    templates = {name: rppd.template(meta) for name, meta in resistors.items()}
    groups = lna_block.mim_groups(block)
    if set(groups) - {"CDEG"}:
        raise ValueError(f"lna_q1 draws Cdeg alone, the block has {sorted(groups)}")
    cdeg = lna_block.draw_array("lna_q1_cdeg", groups["CDEG"], build_dir, table=table) if groups else None
    design = Design(name="lna_q1", libname="ishlay")

    # PLACEMENT
    # Q1 sits in its own ring. Rdeg lies left of that ring with its upper end at the height of Q1's emitter
    # strap, RE left of Rdeg with its upper end there too, and Cdeg further left with its bottom-plate bus across
    # the X1 bar under Rdeg's lower end, so that e1 and X1 each run as one straight bar. RL sits above the
    # collector bus, right of Q1.
    q1_instance = place(design, placement, lna_block.template(array), "Q1", array["bbox_nm"][0])
    ax0, ay0, ax1, ay1 = outline(q1_instance)
    emitter = box_of(q1_instance.pins["E"])
    base = box_of(q1_instance.pins["B"])
    collector = box_of(q1_instance.pins["C"])
    q1_inner = [[ax0 - ring_margin, ay0 - ring_margin], [ax1 + ring_margin, ay1 + ring_margin]]
    rx0, ry0 = q1_inner[0][0] - ring_reach, q1_inner[0][1] - ring_reach
    rx1, ry1 = q1_inner[1][0] + ring_reach, q1_inner[1][1] + ring_reach

    top_low = {name: meta["ends"]["top"][0][1] - meta["bbox"][0][1] for name, meta in resistors.items()}
    width = {name: meta["bbox"][1][0] - meta["bbox"][0][0] for name, meta in resistors.items()}
    rdeg = place(design, placement, templates["RDEG"], "RDEG",
                 [rx0 - GAP_NM - width["RDEG"], emitter[1] - top_low["RDEG"]])
    re = place(design, placement, templates["RE"], "RE",
               [outline(rdeg)[0] - GAP_NM - width["RE"], emitter[1] - top_low["RE"]])

    x1_top = emitter[1] - tech.space("Metal2", WIDE_NM)
    x1_band = [x1_top - X1_NM, x1_top]
    cdeg_instance = None
    if cdeg is not None:
        (_, bot_low), (_, bot_high) = cdeg["pins"]["BOT"]["xy"]
        (cx0, cy0), (cx1, _) = cdeg["bbox_nm"]
        lift = snap((x1_band[0] + x1_band[1]) // 2 - (bot_low + bot_high) // 2, grid_nm)
        cdeg_instance = place(design, placement, lna_block.template(cdeg), "CDEG",
                              [outline(re)[0] - GAP_NM - (cx1 - cx0), cy0 + lift])

    lower_end = resistors["RL"]["ends"]["bottom"]
    lift = (lower_end[0][1] + lower_end[1][1]) // 2 - resistors["RL"]["bbox"][0][1]
    centre_y = snap((collector[1] + collector[3]) // 2, grid_nm)
    rl = place(design, placement, templates["RL"], "RL", [rx1 + GAP_NM, centre_y - lift])

    # the block's ring around every device
    parts = [outline(item) for item in (q1_instance, rdeg, re, rl) + ((cdeg_instance,) if cdeg_instance else ())]
    parts.append([rx0, ry0, rx1, ry1])
    block_inner = [[min(p[0] for p in parts) - GAP_NM, min(p[1] for p in parts) - GAP_NM],
                   [max(p[2] for p in parts) + GAP_NM, max(p[3] for p in parts) + GAP_NM]]
    ox0, oy0 = block_inner[0][0] - ring_reach, block_inner[0][1] - ring_reach
    ox1, oy1 = block_inner[1][0] + ring_reach, block_inner[1][1] + ring_reach

    # ROUTING
    # rings
    q1_ring = ring(design, tech, "q1_ring", q1_inner, ring_width)
    block_ring = ring(design, tech, "block_ring", block_inner, ring_width)
    q1_sides, block_sides = ring_metal(tech, q1_inner, ring_width), ring_metal(tech, block_inner, ring_width)

    # Q1's ties to its ring, and its ring to the block's
    for x0, y0, x1, y1 in array["tie_rows_nm"]:
        rect(design, "Metal1", [q1_sides["left"][0], y0, x0 + GAP_NM, y1])
        rect(design, "Metal1", [x1 - GAP_NM, y0, q1_sides["right"][2], y1])
    rect(design, "Metal1", [q1_sides["right"][0], q1_sides["bottom"][1], block_sides["right"][2],
                            q1_sides["bottom"][1] + LINK_NM])
    rect(design, "Metal1", [q1_sides["left"][0], block_sides["bottom"][1], q1_sides["left"][2],
                            q1_sides["bottom"][3]])

    # the emitter: both resistors' upper ends on a Metal2 bar, joined on Metal3 to Metal5 with Q1's strap
    re_top, rdeg_top = box_of(re.pins["top"]), box_of(rdeg.pins["top"])
    e1 = [re_top[0], emitter[1], rx0 - GAP_NM // 2, emitter[3]]
    rect(design, "Metal2", e1)
    for end in (re_top, rdeg_top):
        cuts(design, tech, "Via1", end)
    e1_bar = [e1[0], e1[1], emitter[2], e1[3]]
    for metal in E_METALS:
        rect(design, metal, e1_bar)
    cuts(design, tech, "Via2", e1)
    cuts(design, tech, "Via3", e1)
    cuts(design, tech, "Via4", e1_bar)

    # A TopMetal1 plate over the bar and Q1 feeds the emitter strap along its length; the strap alone, fed from
    # Rdeg's end, read 0.56 ohm.
    rise = snap((PLATE_NM - (e1_bar[3] - e1_bar[1])) // 2, grid_nm)
    rect(design, "TopMetal1", [e1_bar[0], e1_bar[1] - rise, e1_bar[2], e1_bar[3] + rise])
    cuts(design, tech, "TopVia1", e1_bar)

    # Magic joins all of an npn13G2's emitter current to its net at one point, the label's where the net has one
    # (3.6 ohm from Rdeg without a label, 1.2 ohm with this one). A third of the way along the strap from Rdeg's
    # end stands for current drawn evenly along it, whose drop is the strap's R / 3.
    tap_x = snap(emitter[0] + (emitter[2] - emitter[0]) // 3, grid_nm)
    design.append(Text(xy=np.array([tap_x, snap((e1_bar[1] + e1_bar[3]) // 2, grid_nm)]),
                       layer=["TopMetal1", "text"], text="e1"))

    # RE's lower end to the block's ring
    re_bottom = box_of(re.pins["bottom"])
    rect(design, "Metal1", [re_bottom[0], block_sides["bottom"][1], re_bottom[2], re_bottom[3]])

    # X1: Rdeg's lower end straight down over the block's ring to the X1 port, as wide as Rdeg
    rdeg_bottom = box_of(rdeg.pins["bottom"])
    if not (x1_band[0] <= rdeg_bottom[1] and rdeg_bottom[3] <= x1_band[1]):
        raise ValueError("Rdeg's lower end does not lie within the X1 bar")
    cuts(design, tech, "Via1", rdeg_bottom)
    x1_port = [rdeg_bottom[0], oy0 - GAP_NM - PORT_NM, rdeg_bottom[2], oy0 - GAP_NM]
    stack(design, tech, "Metal2", "Metal5", [rdeg_bottom[0], x1_port[1], rdeg_bottom[2], x1_band[1]])
    stack(design, tech, "Metal5", "TopMetal1", x1_port)

    # Cdeg: its top-plate bus down to the emitter bar on TopMetal1, its bottom-plate bus on the X1 bar, its tie to
    # the block's ring
    if cdeg_instance is not None:
        top_bus = box_of(cdeg_instance.pins["TOP"])
        bot_bus = box_of(cdeg_instance.pins["BOT"])
        tie = box_of(cdeg_instance.pins["VSS"])
        if not (bot_bus[1] <= x1_band[0] and x1_band[1] <= bot_bus[3]):
            raise ValueError("Cdeg's bottom-plate bus does not cover the X1 bar")
        via = tech.via("TopVia1")
        drop_width = max(tech.metal("TopMetal1")["width"], via["cut"] + 2 * via["enclosure_above"])
        centre = (outline(re)[2] + outline(rdeg)[0]) // 2
        drop = [snap(centre - drop_width // 2, grid_nm), e1[1], snap(centre - drop_width // 2, grid_nm) + drop_width,
                top_bus[3]]
        rect(design, "TopMetal1", drop)
        rect(design, "TopMetal1", [top_bus[0], top_bus[1], drop[2], top_bus[3]])
        rect(design, "Metal1", [tie[0], block_sides["bottom"][1], tie[2], tie[3]])
        rect(design, "Metal5", [bot_bus[0], x1_band[0], rdeg_bottom[2], x1_band[1]])

    # the collector: Q1's strap on Metal1 out of the array, then one Metal2 bar over Q1's ring through RL's lower
    # end to the C1 port. Columns up to a Metal3 bus above the ring put 17 fF on this node, the gain node, and
    # cost 1.1 dB of S21 at 6 GHz (slow, 85 C); the collector's own resistance is in series with a current source.
    via = tech.via("Via1")
    pad = via["cut"] // 2 + max(via["enclosure_below"], via["enclosure_above"])
    hop = ax1 + pad + HOP_NM  # clear of the array's Metal2 tie column and of the ring's Metal1
    rect(design, "Metal1", [collector[2] - pad, collector[1], hop + pad, collector[3]])
    cuts(design, tech, "Via1", [hop - pad, collector[1], hop + pad, collector[3]])
    rl_bottom, rl_top = box_of(rl.pins["bottom"]), box_of(rl.pins["top"])
    c1_bar = [hop - pad, centre_y - C1_NM // 2, ox1, centre_y + C1_NM // 2]
    rect(design, "Metal2", c1_bar)
    cuts(design, tech, "Via1", rl_bottom)

    # RL's upper end to the VDD rail above the block's ring
    rail = [ox0, oy1 + GAP_NM, ox1, oy1 + GAP_NM + BUS_NM]
    rect(design, "Metal2", [rl_top[0], rl_top[1], rl_top[2], rail[3]])
    cuts(design, tech, "Via1", rl_top)
    cuts(design, tech, "Via2", [rl_top[0], rail[1], rl_top[2], rail[3]])
    rect(design, "Metal3", rail)

    # the base: fingers from Q1's base strap down over both rings to the BASE port bar
    span = base[2] - base[0]
    fingers = (span + FINGER_GAP_NM) // (FINGER_NM + FINGER_GAP_NM)
    left = snap(base[0] + (span - fingers * FINGER_NM - (fingers - 1) * FINGER_GAP_NM) // 2, grid_nm)
    port = [base[0], oy0 - GAP_NM - PORT_NM, base[2], oy0 - GAP_NM]
    for k in range(fingers):
        x = left + k * (FINGER_NM + FINGER_GAP_NM)
        finger = [x, port[1], x + FINGER_NM, ay0 + (base[3] - ay0) // 2]
        stack(design, tech, "Metal2", "Metal4", finger, cut=False)
    stack(design, tech, "Metal2", "TopMetal1", port)

    # PINS
    pin(design, "BASE", "TopMetal1", port)
    pin(design, "X1", "TopMetal1", x1_port)
    pin(design, "C1", "Metal2", [ox1 - C1_NM, c1_bar[1], ox1, c1_bar[3]])
    pin(design, "VDD", "Metal3", rail)
    pin(design, "VSS", "Metal1", block_sides["bottom"])

    # EXPORT
    natives = {meta["cell"]: meta["gds"] for meta in resistors.values()}
    natives["hbt_array"] = array["gds"]
    if cdeg is not None:
        natives[cdeg["cell"]] = cdeg["gds"]
    writer = GdsWriter(tech, natives)
    top = writer.write_design(design, "lna_q1")
    writer.write(Path(build_dir) / "gds" / "lna_q1.gds")
    box = top.bbox()
    report = {"cell": "lna_q1", "bbox_nm": [[box.left, box.bottom], [box.right, box.top]],
              "area_um2": box.width() * box.height() / 1e6,
              "devices": {name: {"model": device.model, **device.size} for name, device in devices.items()},
              "resistor_cells": {name: meta["cell"] for name, meta in resistors.items()},
              "cdeg_cell": cdeg and cdeg["cell"], "base_fingers": fingers,
              "q1_ring_inner_nm": q1_inner, "block_ring_inner_nm": block_inner,
              "paths": paths(tech, x1_port, port, rdeg_bottom, rdeg_top, emitter, [base[0], ay0, base[2], emitter[1]]),
              "groups": {"emitter": ["x1_to_rdeg", "rdeg_to_emitters"], "base": ["base_to_port"]}}
    (Path(build_dir) / "gds" / "lna_q1.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def main():
    lna_block.command("lna_q1", lambda blocks, table, values, build_dir: build(blocks["lna_q1"], table, build_dir))


if __name__ == "__main__":
    main()
