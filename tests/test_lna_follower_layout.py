import json
import re
import shutil
import sys

import klayout.db as kdb
import pytest

from ishlay import params
from ishlay.layout import lna_block
from ishlay.layout.tech import Technology
from tests.conftest import ROOT, draw_side_by_side, run

CHANGED_R2E_OHM = 30  # the committed R2E is 20 ohm
MARKERS = ("EmWind", "PolyRes", "MIM", "nSD")  # nSD marks an rhigh body among the PolyRes ones


def generate(build, *options):
    return [sys.executable, "layout/lna_follower.py", "--build", str(build), *options]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The follower from the committed parameters and from a copy with another R2E, drawn side by side."""
    committed, changed = tmp_path_factory.mktemp("follower"), tmp_path_factory.mktemp("follower_r2e")
    result = run([sys.executable, "layout/hbt_mirror.py", "--build", str(committed)])
    assert result.returncode == 0, result.stderr
    (changed / "gds").mkdir()
    for suffix in ("gds", "json"):
        shutil.copy(committed / "gds" / f"hbt_mirror.{suffix}", changed / "gds")
    text = (ROOT / "cells" / "lna.toml").read_text()
    lna = changed / "lna.toml"
    lna.write_text(re.sub(r"(?m)^r2e_ohm = .*$", f"r2e_ohm = {CHANGED_R2E_OHM}", text))

    # both drawings at once, each in its own folder
    draw_side_by_side(generate(committed), generate(changed, "--lna", str(lna)))
    return {"committed": (committed, params.LNA_PARAMS), "changed": (changed, lna)}


# LAYOUT READER
def placed_devices(build):
    """(model, size) of every device that the follower places, read from its GDS: the Nx of an npn13G2 from its
    emitter windows, w and l in nm of an rppd or rhigh from its body (rhigh where nSD covers it), each cap_cmim
    unit's MIM, and the sink's ratio from the report of the hbt_mirror that it places."""
    tech = Technology()
    layout = kdb.Layout()
    layout.read(str(build / "gds" / "lna_follower.gds"))
    top = layout.cell("lna_follower")
    index = {name: layout.find_layer(*tech.gds_layer(name)) for name in MARKERS}
    for name, layer in index.items():
        assert layer is None or top.shapes(layer).is_empty(), f"{name} drawn in the top cell itself"

    found = []
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name == "hbt_mirror":
            ratio = json.loads((build / "gds" / "hbt_mirror.json").read_text())["ratio"]
            found.append(("hbt_mirror", (ratio,)))
            continue
        shapes = {name: list(kdb.Region(cell.begin_shapes_rec(layer)).merged().each()) if layer is not None else []
                  for name, layer in index.items()}
        if shapes["EmWind"]:
            found.append(("npn13G2", (len(shapes["EmWind"]),)))
        elif shapes["MIM"]:
            found += [("cap_cmim", (mim.bbox().width(), mim.bbox().height())) for mim in shapes["MIM"]]
        else:
            assert len(shapes["PolyRes"]) == 1, f"{cell.name} holds no single device body"
            body = shapes["PolyRes"][0].bbox()
            found.append(("rhigh" if shapes["nSD"] else "rppd", (body.width(), body.height())))
    return sorted(found)


def block_devices(lna_path):
    """The same for the block, from the one sizing function."""
    found = []
    for device in lna_block.load_blocks(lna_path)["lna_follower"].devices:
        size = device.size
        if device.model == "npn13G2":
            found.append((device.model, (size["nx"],)))
        elif device.model == "hbt_mirror":
            found.append((device.model, (size["ratio"],)))
        else:
            found.append((device.model, (round(size["w_um"] * 1000), round(size["l_um"] * 1000))))
    return sorted(found)


# DRAWN DEVICES
@pytest.mark.parametrize("case", ["committed", "changed"])
def test_drawn_devices_are_the_blocks(drawn, case):
    build, lna = drawn[case]
    assert placed_devices(build) == block_devices(lna)


def test_changed_sizing_changes_the_drawn_r2e(drawn):
    committed, changed = (placed_devices(drawn[case][0]) for case in ("committed", "changed"))
    r2e = {case: next(d for d in lna_block.load_blocks(drawn[case][1])["lna_follower"].devices if d.name == "R2E")
           for case in drawn}
    assert r2e["changed"].size["l_um"] != r2e["committed"].size["l_um"]
    width = round(r2e["committed"].size["w_um"] * 1000)
    lengths = {case: [size[1] for model, size in found if model == "rppd" and size[0] == width]
               for case, found in (("committed", committed), ("changed", changed))}
    assert lengths == {case: [round(r2e[case].size["l_um"] * 1000)] for case in r2e}


def test_report_holds_the_block(drawn):
    build, _ = drawn["committed"]
    report = json.loads((build / "gds" / "lna_follower.json").read_text())
    (x0, y0), (x1, y1) = report["bbox_nm"]
    assert report["cell"] == "lna_follower" and report["area_um2"] == pytest.approx((x1 - x0) * (y1 - y0) / 1e6)
    names = [device.name for device in lna_block.load_blocks()["lna_follower"].devices]
    assert [device["name"] for device in report["devices"]] == names


def test_ports_are_labelled_on_their_edges(drawn):
    build, _ = drawn["committed"]
    pins = lna_block.gds_pins(build / "gds" / "lna_follower.gds", "lna_follower")
    assert set(pins) == {"C1", "SREF", "OUT", "VDD", "VSS"}
    report = json.loads((build / "gds" / "lna_follower.json").read_text())
    (x0, y0), (x1, y1) = report["bbox_nm"]
    edges = {"C1": ("left", x0), "OUT": ("right", x1), "SREF": ("top", y1), "VDD": ("top", y1)}
    for net, (side, edge) in edges.items():
        (px0, py0), (px1, py1) = pins[net]["xy"]
        assert {"left": px0, "right": px1, "top": py1}[side] == edge, f"{net} is not on the {side} edge"
    assert pins["VSS"]["xy"][0][1] == y0


# BAD INPUTS
@pytest.mark.parametrize("option, content, message", [
    ("--lna", None, "not readable"),
    ("--lna", "[follower\nnx = 8\n", "not readable"),
    ("--lna", "[follower]\nnx = 8\n", "needs"),
    ("--params", None, "not readable"),
    ("--params", "[hbt_mirror\n", "not readable"),
], ids=["lna_missing", "lna_garbled", "lna_incomplete", "params_missing", "params_garbled"])
def test_bad_parameter_file_exits_with_a_message(tmp_path, option, content, message):
    path = tmp_path / "values.toml"
    if content is not None:
        path.write_text(content)
    result = run(generate(tmp_path / "build", option, str(path)))
    assert result.returncode != 0
    assert result.stderr.startswith("lna_follower: ") and message in result.stderr


def test_missing_sink_exits_with_a_message(tmp_path):
    result = run(generate(tmp_path / "build"))
    assert result.returncode != 0
    assert result.stderr.startswith("lna_follower: ") and "hbt_mirror" in result.stderr
