import json
import re
import sys
from collections import Counter

import klayout.db as kdb
import pytest

from ishlay.layout import lna_block
from tests.conftest import ROOT, run

RPPD = re.compile(r"rppd_w(\d+)_l(\d+)$")
CMIM = re.compile(r"cmim_w(\d+)_l(\d+)$")


def draw(build, script, *options):
    return run([sys.executable, f"layout/{script}.py", "--build", str(build), *options])


def placed_cells(gds, top):
    """Counter of the cell names placed anywhere below top, each placement counted."""
    layout = kdb.Layout()
    layout.read(str(gds))
    found = Counter()

    def walk(cell, times):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            found[child.name] += times * instance.size()
            walk(child, times * instance.size())

    walk(layout.cell(top), 1)
    return found


def kit_devices(found):
    """(model, w_nm, l_nm) of every rppd and cap_cmim PCell placed, from the generated cell names."""
    devices = Counter()
    for name, count in found.items():
        for pattern, model in ((RPPD, "rppd"), (CMIM, "cap_cmim")):
            match = pattern.match(name)
            if match:
                devices[(model, int(match[1]), int(match[2]))] += count
    return devices


def block_devices(block):
    devices = Counter()
    for device in block.devices:
        if device.model in ("rppd", "cap_cmim"):
            devices[(device.model, round(device.size["w_um"] * 1000), round(device.size["l_um"] * 1000))] += 1
    return devices


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    build = tmp_path_factory.mktemp("blocks")
    for script in ("hbt_array", "lna_q1", "lna_arrays", "lna_bypass"):
        result = draw(build, script)
        assert result.returncode == 0, result.stdout + result.stderr
    return build


@pytest.fixture(scope="module")
def blocks():
    return lna_block.load_blocks()


# DEVICES FROM THE ONE SIZING FUNCTION
@pytest.mark.parametrize("cell", ["lna_q1", "lna_cin", "lna_cb", "lna_cout", "lna_bypass"])
def test_every_resistor_and_capacitor_has_the_blocks_size(drawn, blocks, cell):
    assert kit_devices(placed_cells(drawn / "gds" / f"{cell}.gds", cell)) == block_devices(blocks[cell])


def test_q1_is_the_hbt_array_once(drawn):
    assert placed_cells(drawn / "gds" / "lna_q1.gds", "lna_q1")["hbt_array"] == 1


@pytest.mark.parametrize("cell", ["lna_cin", "lna_cb", "lna_cout", "lna_bypass"])
def test_arrays_keep_the_blocks_rows_and_columns(drawn, blocks, cell):
    name = cell if cell != "lna_bypass" else "lna_bypass_c"
    report = json.loads((drawn / "gds" / f"{name}.json").read_text())
    assert (report["rows"], report["columns"]) == (blocks[cell].rows, blocks[cell].columns)


def test_a_changed_sizing_reaches_the_drawn_rdeg(tmp_path, blocks):
    text = (ROOT / "cells" / "lna.toml").read_text()
    changed = tmp_path / "lna.toml"
    changed.write_text(re.sub(r"(?m)^rdeg_ohm = .*$", "rdeg_ohm = 16", text, count=1))
    for script in ("hbt_array", "lna_q1"):
        result = draw(tmp_path, script, *(["--lna", str(changed)] if script == "lna_q1" else []))
        assert result.returncode == 0, result.stdout + result.stderr
    rdeg = lna_block.load_blocks(changed)["lna_q1"].devices
    wanted = next(d for d in rdeg if d.name == "RDEG").size
    assert wanted["l_um"] != next(d for d in blocks["lna_q1"].devices if d.name == "RDEG").size["l_um"]
    found = kit_devices(placed_cells(tmp_path / "gds" / "lna_q1.gds", "lna_q1"))
    assert found[("rppd", round(wanted["w_um"] * 1000), round(wanted["l_um"] * 1000))] == 1


# BAD INPUT
@pytest.mark.parametrize("script", ["lna_q1", "lna_arrays", "lna_bypass"])
def test_a_missing_parameter_file_stops_the_generator(tmp_path, script):
    result = draw(tmp_path, script, "--lna", str(tmp_path / "absent.toml"))
    assert result.returncode != 0
    assert f"{script}:" in result.stderr


@pytest.mark.parametrize("script", ["lna_q1", "lna_arrays", "lna_bypass"])
def test_a_garbled_parameter_file_stops_the_generator(tmp_path, script):
    garbled = tmp_path / "lna.toml"
    garbled.write_text("[q1\nic_ma = 1.2\n")
    result = draw(tmp_path, script, "--lna", str(garbled))
    assert result.returncode != 0
    assert f"{script}:" in result.stderr


def test_q1_stage_needs_the_drawn_hbt_array(tmp_path):
    result = draw(tmp_path, "lna_q1")
    assert result.returncode != 0
    assert "hbt_array" in result.stderr


# PATHS FOR THE OWN MEASUREMENT
def test_q1_paths_lie_in_the_layout_and_every_group_names_known_paths(drawn):
    report = json.loads((drawn / "gds" / "lna_q1.json").read_text())
    (x0, y0), (x1, y1) = report["bbox_nm"]
    assert set(report["groups"]) == {"emitter", "base"}
    for members in report["groups"].values():
        assert members and all(name in report["paths"] for name in members)
    for path in report["paths"].values():
        for end in (path["source"], path["sink"]):
            bx0, by0, bx1, by1 = end["within"]
            assert x0 <= bx0 < bx1 <= x1 and y0 <= by0 < by1 <= y1


# RINGS
def without_q1_ring(gds, report, out):
    """The lna_q1 layout with everything drawn in its top cell on the ring layers cut out of Q1's ring band."""
    from ishlay.checks.common import layer

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("lna_q1")
    (x0, y0), (x1, y1) = report["q1_ring_inner_nm"]
    reach = 1000
    band = kdb.Region(kdb.Box(x0 - reach, y0 - reach, x1 + reach, y1 + reach)) - kdb.Region(kdb.Box(x0, y0, x1, y1))
    for name in ("Activ", "pSD", "Cont", "Metal1"):
        index = layout.find_layer(*layer(name))
        kept = kdb.Region(top.shapes(index)) - band
        top.shapes(index).clear()
        top.shapes(index).insert(kept)
    layout.write(str(out))
    return out


def ring_check(gds, *options):
    return run([sys.executable, "-m", "ishlay.checks.ring", str(gds), *options])


def test_q1_sits_in_a_ring_of_its_own(drawn):
    result = ring_check(drawn / "gds" / "lna_q1.gds", "--require", "q1=hbt_array")
    assert result.returncode == 0, result.stdout


def test_deleting_q1s_ring_fails_the_ring_check(drawn, tmp_path):
    report = json.loads((drawn / "gds" / "lna_q1.json").read_text())
    cut = without_q1_ring(drawn / "gds" / "lna_q1.gds", report, tmp_path / "cut.gds")
    assert ring_check(cut).returncode == 0  # the block's ring alone still encloses every device
    result = ring_check(cut, "--require", "q1=hbt_array")
    assert result.returncode == 1
    assert "no ring of its own around q1 (hbt_array)" in result.stdout


# LABELS WHERE MAGIC JOINS AN NPN
def labels(gds, cell, layer_name):
    from ishlay.checks.common import layer

    layout = kdb.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*layer(layer_name, "text"))
    return [(shape.text_string, shape.text_pos) for shape in layout.cell(cell).shapes(index).each(kdb.Shapes.STexts)]


def test_q1s_emitter_is_labelled_a_third_along_its_strap_from_rdeg(drawn):
    from ishlay.layout.lna_block import gds_pins

    found = [point for text, point in labels(drawn / "gds" / "lna_q1.gds", "lna_q1", "TopMetal1") if text == "e1"]
    assert len(found) == 1
    (x0, y0), (x1, y1) = gds_pins(drawn / "gds" / "hbt_array.gds", "hbt_array")["E"]["xy"]
    assert abs(found[0].x - (x0 + (x1 - x0) / 3)) <= 5 and y0 <= found[0].y <= y1


def test_export_writes_a_text_purpose_label_and_leaves_other_texts_out(tmp_path):
    from laygo2.object.database import Design
    from laygo2.object.physical import Text

    from ishlay.layout.export import GdsWriter
    from ishlay.layout.tech import Technology

    design = Design(name="case", libname="ishlay")
    design.append(Text(xy=[100, 200], layer=["Metal2", "text"], text="net"))
    design.append(Text(xy=[300, 400], layer=["Metal2", "drawing"], text="note"))
    writer = GdsWriter(Technology(), {})
    writer.write_design(design, "case")
    writer.write(tmp_path / "case.gds")
    assert [(text, point.x, point.y) for text, point in labels(tmp_path / "case.gds", "case", "Metal2")] == \
        [("net", 100, 200)]
    layout = kdb.Layout()
    layout.read(str(tmp_path / "case.gds"))
    every = [s.text_string for i in layout.layer_indexes() for s in layout.cell("case").shapes(i).each(kdb.Shapes.STexts)]
    assert every == ["net"]


def test_the_arrays_take_their_strap_from_the_parameter_file_given(tmp_path):
    text = (ROOT / "cells" / "primitives.toml").read_text()
    changed = tmp_path / "primitives.toml"
    changed.write_text(re.sub(r"(?m)^strap_um = .*$", "strap_um = 8.0", text, count=1))
    result = draw(tmp_path, "lna_arrays", "--params", str(changed))
    assert result.returncode == 0, result.stdout + result.stderr
    assert json.loads((tmp_path / "gds" / "lna_cin.json").read_text())["strap_nm"] == 8000
