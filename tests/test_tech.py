import shutil

import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from ishlay.layout.tech import TECH_DIR, TechError, Technology
from tech import make_tech


def test_technology_loads_with_grids_for_every_metal_pair():
    tech = Technology()
    metals = [m["name"] for m in tech.params["metals"]]
    assert metals == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    for lower, upper in zip(metals, metals[1:]):
        assert f"routing_{lower}_{upper}" in tech.grids.keys()
    assert "placement" in tech.grids.keys()
    assert tech.gds_layer("Metal1") == (8, 0) and tech.gds_layer("TopMetal2", "pin") == (134, 2)


def test_kit_rule_values_reach_the_technology_file():
    tech = Technology()
    assert tech.metal("Metal1")["pitch"] == 160 + 180
    assert tech.metal("Metal3")["pitch"] == 200 + 210
    assert tech.via("Via1")["cut"] == 190 and tech.via("TopVia2")["cut"] == 900


def test_routing_grid_draws_wire_and_both_vias():
    tech = Technology()
    design = Design(name="t", libname="t")
    objects = design.route(grid=tech.grids["routing_Metal1_Metal2"], mn=[[1, 2], [1, 20]], via_tag=[True, True])
    wires = [o for o in objects if isinstance(o, Rect)]
    assert len(objects) == 3 and len(wires) == 1
    assert list(wires[0].layer) == ["Metal2", "drawing"]
    assert np.array_equal(wires[0].xy, [[410, 680], [410, 6800]])


def test_garbled_technology_file_fails(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("metals: [\n")
    with pytest.raises(TechError):
        Technology(tech_path=bad)
    bad.write_text("grid_nm: 5\n")
    with pytest.raises(TechError, match="no 'metals' section"):
        Technology(tech_path=bad)


def test_garbled_layer_map_fails(tmp_path):
    bad = tmp_path / "bad.layermap"
    shutil.copy(TECH_DIR / "sg13g2.layermap", bad)
    with open(bad, "a") as handle:
        handle.write("Metal9 drawing x 0\n")
    with pytest.raises(TechError, match="expected 'name purpose layer datatype'"):
        Technology(layermap_path=bad)
    with pytest.raises(TechError):
        Technology(layermap_path=tmp_path / "absent.layermap")


def test_stack_that_does_not_alternate_fails(tmp_path):
    bad = tmp_path / "bad.map"
    bad.write_text("Metal1 NET 8 0\nMetal2 NET 10 0\n")
    with pytest.raises(SystemExit, match="does not alternate"):
        make_tech.read_routing_stack(bad)
