import json
import re
import sys
from collections import Counter

import klayout.db as kdb
import pytest

from ishlay import params
from ishlay.layout import lna_block
from ishlay.layout.tech import Technology
from tests.conftest import ROOT, draw_side_by_side, run

CHANGED_PMOS_W_UM = 20  # the committed core PMOS is 16 um wide
SEGMENT_MOST_UM = 62.0  # the generator's longest segment
LANE_MOST_NM = 3000     # widest gap between a setting resistor and its npn
STRAP_LEAST_NM = 1000   # narrowest metal between them
GRID_UM = params.GRID_NM / 1000


def generate(build, *options):
    return [sys.executable, "layout/lna_bias.py", "--build", str(build), *options]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The bias block from the committed parameters and from a copy with wider core PMOS, drawn side by side."""
    committed, changed = tmp_path_factory.mktemp("bias"), tmp_path_factory.mktemp("bias_pmos")
    text = (ROOT / "cells" / "lna.toml").read_text()
    lna = changed / "lna.toml"
    lna.write_text(re.sub(r"(?m)^pmos_w_um = .*$", f"pmos_w_um = {CHANGED_PMOS_W_UM}", text))
    draw_side_by_side(generate(committed), generate(changed, "--lna", str(lna)))
    return {"committed": (committed, params.LNA_PARAMS), "changed": (changed, lna)}


def report(build):
    return json.loads((build / "gds" / "lna_bias.json").read_text())


def block(lna_path):
    return lna_block.load_blocks(lna_path)["lna_bias"]


# LAYOUT READER
def placed_devices(build):
    """Every device that the block's GDS places, as (model, size): the Nx of an npn13G2 from its emitter windows,
    an rppd segment's body and each cap_cmim unit's MIM in nm, and a MOS's total width, length and finger count
    in nm from its gates over Activ (a PMOS has NWell)."""
    tech = Technology()
    layout = kdb.Layout()
    layout.read(str(build / "gds" / "lna_bias.gds"))
    top = layout.cell("lna_bias")
    names = ("EmWind", "PolyRes", "MIM", "GatPoly", "Activ", "NWell")
    index = {name: layout.find_layer(*tech.gds_layer(name)) for name in names}
    found = []
    for instance in top.each_inst():
        shapes = {name: kdb.Region(instance.cell.begin_shapes_rec(layer)).merged() if layer is not None
                  else kdb.Region() for name, layer in index.items()}
        gates = (shapes["GatPoly"] & shapes["Activ"]).merged()
        if not shapes["EmWind"].is_empty():
            found.append(("npn13G2", (shapes["EmWind"].count(),)))
        elif not shapes["MIM"].is_empty():
            found += [("cap_cmim", (mim.bbox().width(), mim.bbox().height())) for mim in shapes["MIM"].each()]
        elif not shapes["PolyRes"].is_empty():
            body = shapes["PolyRes"].bbox()
            found.append(("rppd", (body.width(), body.height())))
        elif not gates.is_empty():
            model = "sg13_lv_pmos" if not shapes["NWell"].is_empty() else "sg13_lv_nmos"
            boxes = [gate.bbox() for gate in gates.each()]
            found.append((model, (sum(b.height() for b in boxes), boxes[0].width(), len(boxes))))
    return found


def expected_devices(lna_path):
    """The same view of the block's devices from the one sizing function; resistors as (width, total length)."""
    found = []
    for d in block(lna_path).devices:
        size = d.size
        if d.model == "npn13G2":
            found.append((d.model, (size["nx"],)))
        elif d.model == "cap_cmim":
            found.append((d.model, (round(size["w_um"] * 1000), round(size["l_um"] * 1000))))
        elif d.model == "rppd":
            found.append((d.model, (round(size["w_um"] * 1000), round(size["l_um"] * 1000))))
        else:
            found.append((d.model, (round(size["w_um"] * 1000), round(size["l_um"] * 1000), size["ng"])))
    return found


def resistors_by_width(devices):
    """{width: (segments or resistors, total length)} of the rppd entries."""
    totals = {}
    for model, (width, length) in (entry for entry in devices if entry[0] == "rppd"):
        count, total = totals.get(width, (0, 0))
        totals[width] = (count + 1, total + length)
    return totals


# DEVICES
@pytest.mark.parametrize("case", ["committed", "changed"])
def test_gds_places_every_device_of_the_sizing_function(drawn, case):
    build, lna_path = drawn[case]
    placed, wanted = placed_devices(build), expected_devices(lna_path)
    assert Counter(e for e in placed if e[0] != "rppd") == Counter(e for e in wanted if e[0] != "rppd")

    # resistors as segments: per width, the body lengths add up within half a grid step a segment
    segments, resistors = resistors_by_width(placed), resistors_by_width(wanted)
    assert sorted(segments) == sorted(resistors)
    for width, (count, total) in segments.items():
        assert abs(total - resistors[width][1]) <= count * params.GRID_NM / 2
    assert sum(count for count, _ in segments.values()) == sum(report(build)["segments"].values())
    assert max(size[1] for model, size in placed if model == "rppd") <= SEGMENT_MOST_UM * 1000


def test_report_lists_each_device_with_its_drawn_size(drawn):
    build, lna_path = drawn["committed"]
    found = {entry["name"]: entry for entry in report(build)["devices"]}
    devices = block(lna_path).devices
    assert list(found) == [d.name for d in devices]
    for d in devices:
        entry = found[d.name]
        assert (entry["model"], tuple(entry["nodes"])) == (d.model, d.nodes)
        if d.model == "rppd":
            assert entry["size"]["w_um"] == pytest.approx(d.size["w_um"])
            assert entry["size"]["l_um"] == pytest.approx(d.size["l_um"], abs=len(entry["segments"]) * GRID_UM / 2)
            assert len(entry["segments"]) == report(build)["segments"][d.name]
            assert all(length <= SEGMENT_MOST_UM for length in entry["segments"])
        else:
            assert entry["size"] == pytest.approx(d.size)


def test_changed_sizing_changes_the_drawn_pmos(drawn):
    committed = {e["name"]: e["size"] for e in report(drawn["committed"][0])["devices"]}
    changed = {e["name"]: e["size"] for e in report(drawn["changed"][0])["devices"]}
    assert committed["MP1"]["w_um"] == pytest.approx(16)
    assert changed["MP1"]["w_um"] == pytest.approx(CHANGED_PMOS_W_UM)
    pmos = [e for e in placed_devices(drawn["changed"][0]) if e[0] == "sg13_lv_pmos"]
    assert ("sg13_lv_pmos", (CHANGED_PMOS_W_UM * 1000, 4000, 5)) in pmos


# WIRING
def test_setting_resistors_stand_beside_their_npn_on_wide_metal(drawn):
    """Each resistor from an npn's emitter to VSS stands next to that npn, and Metal2 at least STRAP_LEAST_NM wide
    runs from over the resistor's upper end into the npn."""
    build, lna_path = drawn["committed"]
    outlines = {e["name"]: kdb.Box(*e["bbox_nm"][0], *e["bbox_nm"][1]) for e in report(build)["devices"]}
    devices = block(lna_path).devices
    emitters = {}
    for d in (d for d in devices if d.model == "npn13G2"):
        emitters.setdefault(d.nodes[2], []).append(d.name)

    tech = Technology()
    layout = kdb.Layout()
    layout.read(str(build / "gds" / "lna_bias.gds"))
    metal2 = kdb.Region(layout.cell("lna_bias").begin_shapes_rec(layout.find_layer(*tech.gds_layer("Metal2"))))
    wide = metal2.merged().sized(-STRAP_LEAST_NM // 2)

    found = []
    for d in (d for d in devices if d.model == "rppd" and "VSS" in d.nodes[:2]):
        net = next(n for n in d.nodes[:2] if n != "VSS")
        if net not in emitters:
            continue
        found.append(d.name)
        resistor = outlines[d.name]
        npn = [outlines[name] for name in emitters[net]]
        assert min(max(b.left - resistor.right, resistor.left - b.right) for b in npn) <= LANE_MOST_NM, d.name
        head = kdb.Region(kdb.Box(resistor.left, resistor.top - 1000, resistor.right, resistor.top + 1000))
        strap = wide.interacting(head)
        assert any(not strap.interacting(kdb.Region(b)).is_empty() for b in npn), f"no wide Metal2 from {d.name}"
    assert sorted(found) == ["RER", "RP", "RPS"]


# PORTS
def test_ports_lie_on_the_block_edges(drawn):
    build, _ = drawn["committed"]
    found = report(build)
    (left, bottom), (right, top) = found["bbox_nm"]
    pins = {net: pin["xy"] for net, pin in found["pins"].items()}
    assert {pin["layer"] for pin in found["pins"].values()} == {"Metal3"}
    for net in ("BASE", "SREF"):
        assert right - pins[net][2] <= 1000, f"{net} does not reach the right edge"
    assert pins["VSS"][1] - bottom <= 1000 and top - pins["VDD"][3] <= 2000
    for net in ("VDD", "VSS"):
        assert pins[net][2] - pins[net][0] >= 0.9 * (right - left), f"{net} is no rail along the block"

    # the labels of the GDS, on Metal3 and the ring's Metal1
    tech = Technology()
    layout = kdb.Layout()
    layout.read(str(build / "gds" / "lna_bias.gds"))
    top_cell = layout.cell("lna_bias")
    labels = {}
    for metal in ("Metal1", "Metal3"):
        layer = layout.find_layer(*tech.gds_layer(metal, "text"))
        for text in top_cell.shapes(layer).each(kdb.Shapes.STexts):
            labels.setdefault(text.text_string, set()).add(metal)
    assert labels == {"BASE": {"Metal3"}, "SREF": {"Metal3"}, "VDD": {"Metal3"}, "VSS": {"Metal1", "Metal3"}}


# INPUTS
def test_missing_parameter_file_stops_with_a_message(tmp_path):
    result = run(generate(tmp_path, "--params", str(tmp_path / "absent.toml")))
    assert result.returncode != 0
    assert "lna_bias:" in result.stderr and "absent.toml" in result.stderr
    assert not (tmp_path / "gds" / "lna_bias.gds").exists()


def test_garbled_sizing_file_stops_with_a_message(tmp_path):
    lna = tmp_path / "lna.toml"
    lna.write_text("[core\npmos_w_um = 16\n")
    result = run(generate(tmp_path, "--lna", str(lna)))
    assert result.returncode != 0
    assert "lna_bias:" in result.stderr and "not readable" in result.stderr
    assert not (tmp_path / "gds" / "lna_bias.gds").exists()
