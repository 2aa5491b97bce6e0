#!/usr/bin/env python3
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np  # noqa: E402
from laygo2.object.database import Design  # noqa: E402
from laygo2.object.physical import Pin  # noqa: E402

from ishlay.layout import lna_block, rppd  # noqa: E402
from ishlay.layout.lna_block import box_of, rect  # noqa: E402
from ishlay.layout.export import GdsWriter  # noqa: E402
from ishlay.layout.tech import Technology  # noqa: E402

GAP_NM = 1000   # between the array's tie and RBYP, and from RBYP to the VSS rail
RAIL_NM = 2000  # the VSS rail under RBYP and its links up to the array's tie






def build(block, table, build_dir):
    tech = Technology()
    placement = tech.grids["placement"]
    grid_nm = tech.params["grid_nm"]
    devices = {device.name: device for device in block.devices}
    lna_block.prefetch(block, build_dir)
    groups = lna_block.mim_groups(block)
    if list(groups) != ["CBYP"]:
        raise lna_block.BlockError(f"lna_bypass draws one array, the block has {sorted(groups)}")
    array = lna_block.draw_array("lna_bypass_c", groups["CBYP"], build_dir, block.rows, block.columns, table)
    damping = devices["RBYP"].size
    resistor = rppd.device(damping["w_um"], damping["l_um"], Path(build_dir) / "pcells")
    design = Design(name="lna_bypass", libname="ishlay")

    # PLACEMENT
    # RBYP lies under the array's tie, centred, with its upper end on yb and its lower end on the VSS rail.
    capacitor = lna_block.template(array).generate(name="C")
    (ax0, ay0), _ = array["bbox_nm"]
    design.place(inst=capacitor, grid=placement, mn=[ax0 // grid_nm, ay0 // grid_nm])
    tie = box_of(capacitor.pins["VSS"])
    bottom_bus = box_of(capacitor.pins["BOT"])
    (rx0, ry0), (rx1, ry1) = resistor["bbox"]
    centre = (tie[0] + tie[2]) // 2
    corner = [(centre - (rx1 - rx0) // 2) // grid_nm * grid_nm, box_of(capacitor.bbox)[1] - GAP_NM - (ry1 - ry0)]
    damper = rppd.template(resistor).generate(name="RBYP")
    design.place(inst=damper, grid=placement, mn=(np.array(corner) - np.array([rx0, ry0])) // grid_nm)

    # ROUTING
    # yb: RBYP's upper end up over the tie to the array's bottom-plate bus on Metal2 to Metal5
    upper, lower = box_of(damper.pins["top"]), box_of(damper.pins["bottom"])
    for item in lna_block.via_array(tech, "Via1", upper):
        design.append(item)
    link = [max(upper[0], bottom_bus[0]), upper[1], min(upper[2], bottom_bus[2]), bottom_bus[3]]
    metals = lna_block.metals_between(tech, "Metal2", "Metal5")
    for metal in metals:
        rect(design, metal, link)
    for below, above in zip(metals, metals[1:]):
        via = lna_block.via_between(tech, below, above)
        for item in lna_block.via_array(tech, via, [link[0], bottom_bus[1], link[2], bottom_bus[3]]):
            design.append(item)
    overlap = [link[0], upper[1], link[2], upper[3]]
    if overlap[2] - overlap[0] < (upper[2] - upper[0]) // 2:
        raise ValueError("the bottom-plate bus covers less than half of RBYP's upper end")

    # VSS: RBYP's lower end on the rail, the rail up both sides to the tie
    outline = box_of(capacitor.bbox)
    rail = [outline[0], lower[1] - GAP_NM - RAIL_NM, outline[2], lower[1] - GAP_NM]
    rect(design, "Metal1", rail)
    rect(design, "Metal1", [lower[0], rail[1], lower[2], lower[3]])
    for side in ([tie[0], rail[1], tie[0] + RAIL_NM, tie[3]], [tie[2] - RAIL_NM, rail[1], tie[2], tie[3]]):
        if side[2] > upper[0] - GAP_NM and side[0] < upper[2] + GAP_NM:
            raise ValueError("RBYP is too wide for the VSS links beside it")
        rect(design, "Metal1", side)

    # PINS
    top_bus = box_of(capacitor.pins["TOP"])
    design.append(Pin(xy=np.array([top_bus[:2], top_bus[2:]]), layer=["TopMetal1", "pin"], netname="VDD",
                      name="pin_VDD"))
    design.append(Pin(xy=np.array([rail[:2], rail[2:]]), layer=["Metal1", "pin"], netname="VSS", name="pin_VSS"))

    # EXPORT
    writer = GdsWriter(tech, {array["cell"]: array["gds"], resistor["cell"]: resistor["gds"]})
    top = writer.write_design(design, "lna_bypass")
    writer.write(Path(build_dir) / "gds" / "lna_bypass.gds")
    box = top.bbox()
    report = {"cell": "lna_bypass", "bbox_nm": [[box.left, box.bottom], [box.right, box.top]],
              "area_um2": box.width() * box.height() / 1e6, "array_cell": array["cell"],
              "rows": block.rows, "columns": block.columns, "resistor_cell": resistor["cell"]}
    (Path(build_dir) / "gds" / "lna_bypass.json").write_text(json.dumps(report, indent=1) + "\n")
    return report


def main():
    lna_block.command("lna_bypass", lambda blocks, table, values, build_dir: build(blocks["lna_bypass"], table, build_dir))


if __name__ == "__main__":
    main()
