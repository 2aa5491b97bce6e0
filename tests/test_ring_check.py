import json
import sys

import klayout.db as kdb
import pytest

from ishlay.checks import ring
from ishlay.checks.common import LayoutError
from ishlay.layout import pcell
from tests.cases import ring_cases
from tests.cases.ring_cases import Case, tap_ring
from tests.conftest import run

INSIDE, OUTSIDE = (4000, 2000), (12000, 2000)


def problems(path, **options):
    found, _ = ring.check(path, **options)
    return found


# RING SHAPE
def test_closed_ring_passes(tmp_path):
    assert problems(ring_cases.draw(tmp_path / "ok.gds")) == []


def test_one_grid_step_gap_in_metal1_fails(tmp_path):
    assert problems(ring_cases.draw(tmp_path / "m1.gds", metal_gap=5))


def test_gap_in_activ_fails(tmp_path):
    assert problems(ring_cases.draw(tmp_path / "activ.gds", activ_gap=5))


def test_ring_without_contacts_fails(tmp_path):
    assert problems(ring_cases.draw(tmp_path / "nocont.gds", contacts=False))


@pytest.mark.xfail(strict=True, reason="known miss: one contacted side is enough for the check, "
                   "so a ring tied on its top side alone passes")
def test_ring_contacted_on_one_side_only_fails(tmp_path):
    assert problems(ring_cases.draw(tmp_path / "oneside.gds", contacts_top_only=True))


# DEVICES
def test_device_inside_passes(tmp_path):
    assert problems(ring_cases.draw(tmp_path / "in.gds", devices=[INSIDE])) == []


@pytest.mark.parametrize("x, fails", [(9930, False), (9935, True), (9950, True)])
def test_device_at_the_ptap_inner_edge(tmp_path, x, fails):
    # the ptap's inner edge lies at x = 10000 nm and its Metal1 starts 20 nm further out; an emitter is 70 nm wide
    assert bool(problems(ring_cases.draw(tmp_path / "edge.gds", devices=[(x, 2000)]))) == fails


@pytest.mark.parametrize("order", [[INSIDE, OUTSIDE], [OUTSIDE, INSIDE]])
def test_device_outside_fails_in_either_order(tmp_path, order):
    found = problems(ring_cases.draw(tmp_path / "out.gds", devices=order))
    assert len(found) == 1 and "outside the ring" in found[0]


@pytest.mark.parametrize("into, fails", [(-100, False), (500, True)])
def test_emitter_on_a_wide_ptap_outside_its_metal(tmp_path, into, fails):
    # a 2 um ptap with Metal1 over its outer 0.5 um only; the ring's inside is the ptap's, not the Metal1's
    case = Case()
    tap_ring(case, 0, 0, 10000, 6000, width=2000, metal_inset=(1500, 0))
    case.text("VSS", ring_cases.METAL1_TEXT, 2000, -1750)
    case.emitter(10000 + into - 70, 2000)
    found = problems(case.write(tmp_path / "wide.gds"))
    assert bool(found) == fails
    assert not fails or "outside the ring or on it" in found[0]


@pytest.mark.parametrize("marker", list(ring_cases.MARKERS) + ["gate"])
@pytest.mark.parametrize("where, fails", [((3000, 2000), False), ((30000, 2000), True)])
def test_each_device_marker_outside_the_ring_fails(tmp_path, marker, where, fails):
    case = Case()
    tap_ring(case, 0, 0, 10000, 6000)
    case.text("VSS", ring_cases.METAL1_TEXT, 2000, -250)
    x, y = where
    if marker == "gate":
        case.box(ring_cases.ACTIV, x, y, x + 1000, y + 500)
        case.box(ring_cases.GATPOLY, x + 400, y - 200, x + 530, y + 700)
    else:
        case.box(ring_cases.MARKERS[marker], x, y, x + 1000, y + 500)
    found, facts = ring.check(case.write(tmp_path / "marker.gds"))
    assert facts["devices"] == 1 and bool(found) == fails


def test_polysilicon_outside_activ_is_no_device(tmp_path):
    case = Case()
    tap_ring(case, 0, 0, 10000, 6000)
    case.text("VSS", ring_cases.METAL1_TEXT, 2000, -250)
    case.emitter(*INSIDE)
    case.box(ring_cases.GATPOLY, 30000, 2000, 30130, 3000)
    assert problems(case.write(tmp_path / "poly.gds")) == []


KIT_DEVICES = {"npn13G2": {"Nx": 1}, "rppd": {}, "rhigh": {}, "rsil": {}, "cmim": {}, "nmos": {}, "pmos": {}}


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_cells")
    for name, params in KIT_DEVICES.items():
        pcell.generate(name, params, f"{name}_case", folder)
    return folder


@pytest.mark.parametrize("device", list(KIT_DEVICES))
@pytest.mark.parametrize("x_um, fails", [(5, False), (80, True)])
def test_kit_device_outside_the_ring_fails(tmp_path, kit_cells, device, x_um, fails):
    # each PCell of the kit that the project uses, drawn by the kit, inside a 60 um ring and beyond it
    case = Case()
    tap_ring(case, 0, 0, 60000, 60000)
    case.text("VSS", ring_cases.METAL1_TEXT, 2000, -250)
    source = kdb.Layout()
    source.read(str(kit_cells / f"{device}_case.gds"))
    child = case.layout.create_cell(f"{device}_case")
    child.copy_tree(source.cell(f"{device}_case"))
    case.top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x_um * 1000, 5000)))
    found, facts = ring.check(case.write(tmp_path / "kit.gds"))
    assert facts["devices"] >= 1 and bool(found) == fails


# NOTHING TO JUDGE
def test_ring_alone_fails_unless_told(tmp_path):
    path = ring_cases.draw(tmp_path / "alone.gds", devices=[])
    assert problems(path) == ["no device in the layout, so the ring encloses nothing (a ring alone says --no-devices)"]
    assert problems(path, no_devices=True) == []
    assert ring.main([str(path)]) == 1 and ring.main([str(path), "--no-devices"]) == 0


def test_empty_layout_fails(tmp_path):
    path = Case().write(tmp_path / "empty.gds")
    found = problems(path, no_devices=True)
    assert found == ["no closed ptap ring under closed Metal1 with contacts"]


# METAL1 LOOPS
@pytest.mark.parametrize("contacted, fails", [("outer", False), ("inner", False), ("none", True)])
def test_one_ptap_with_two_metal1_loops(tmp_path, contacted, fails):
    # a 2 um ptap with two 0.6 um Metal1 loops, 0.2 um from its inner and outer edges
    case = Case()
    case.ring(ring_cases.ACTIV, 0, 0, 10000, 6000, 2000)
    case.ring(ring_cases.PSD, 100, 100, 9900, 5900, 2200)
    for start, middle in (("inner", 500), ("outer", 1500)):
        case.ring(ring_cases.METAL1, -(middle - 300), -(middle - 300), 10000 + middle - 300, 6000 + middle - 300,
                  600)
        if contacted == start:
            case.contacts(-middle, -middle, 10000 + middle, 6000 + middle)
    case.text("VSS", ring_cases.METAL1_TEXT, 2000, -500 if contacted == "inner" else -1500)
    case.emitter(*INSIDE)
    assert bool(problems(case.write(tmp_path / "loops.gds"))) == fails


def nested(path, order, label_on, devices):
    """Two ptap rings, 10 x 6 um and 20 x 16 um, drawn in the order given; label_on names the labelled ones."""
    case = Case()
    rings = {"inner": (0, 0, 10000, 6000), "outer": (-5000, -5000, 15000, 11000)}
    for name in order:
        x0, y0, x1, y1 = rings[name]
        tap_ring(case, x0, y0, x1, y1)
        if name in label_on:
            case.text("VSS", ring_cases.METAL1_TEXT, x0 + 2000, y0 - 250)
    for x, y in devices:
        case.emitter(x, y)
    return case.write(path)


@pytest.mark.parametrize("order", [["inner", "outer"], ["outer", "inner"]])
def test_nested_rings_label_on_the_inner_one_only(tmp_path, order):
    assert problems(nested(tmp_path / "n.gds", order, ["inner"], [INSIDE])) == []


@pytest.mark.parametrize("order", [["inner", "outer"], ["outer", "inner"]])
def test_nested_rings_label_on_the_outer_one_only(tmp_path, order):
    assert problems(nested(tmp_path / "n.gds", order, ["outer"], [INSIDE, (12000, 2000)])) == []


@pytest.mark.parametrize("order", [["inner", "outer"], ["outer", "inner"]])
def test_nested_rings_device_between_and_label_inside_fails(tmp_path, order):
    found = problems(nested(tmp_path / "n.gds", order, ["inner"], [INSIDE, (12000, 2000)]))
    assert found == ["no VSS label on the ring's Metal1"]


@pytest.mark.parametrize("order", [["inner", "outer"], ["outer", "inner"]])
def test_nested_rings_device_beyond_both_fails(tmp_path, order):
    found = problems(nested(tmp_path / "n.gds", order, ["inner", "outer"], [INSIDE, (30000, 2000)]))
    assert len(found) == 1 and "1 device shapes lie outside" in found[0]


# LABELS
def test_ring_without_vss_label_fails(tmp_path):
    found = problems(ring_cases.draw(tmp_path / "nolabel.gds", label="VDD"))
    assert found == ["no VSS label on the ring's Metal1"]


@pytest.mark.parametrize("spec, fails", [(ring_cases.METAL1_TEXT, False), (ring_cases.METAL1_LABEL, True),
                                         (ring_cases.METAL1_PIN, True)])
def test_label_only_on_the_text_purpose_counts(tmp_path, spec, fails):
    assert bool(problems(ring_cases.draw(tmp_path / "purpose.gds", label_spec=spec))) == fails


@pytest.mark.parametrize("label_x, fails", [(-1500, False), (-3500, True)])
def test_label_on_the_rings_metal1_beyond_its_activ(tmp_path, label_x, fails):
    # a Metal1 tab from the left side out to x = -2000 nm carries the label, or the label lies beyond the tab
    case = Case()
    tap_ring(case, 0, 0, 10000, 6000)
    case.box(ring_cases.METAL1, -2000, 2000, -480, 2400)
    case.text("VSS", ring_cases.METAL1_TEXT, label_x, 2200)
    case.emitter(*INSIDE)
    assert bool(problems(case.write(tmp_path / "tab.gds"))) == fails


# BUILT CELLS
def test_built_guard_ring_encloses_built_hbt_array(built):
    found, facts = ring.check(built / "gds" / "guard_ring.gds", placed=(built / "gds" / "hbt_array.gds",))
    assert found == [] and facts["devices"] >= 1


def test_command_line_of_make_checks(built):
    result = run([sys.executable, "-m", "ishlay.checks.ring", str(built / "gds" / "guard_ring.gds"),
                  "--with", str(built / "gds" / "hbt_array.gds")])
    assert result.returncode == 0 and "ring check: PASS" in result.stdout, result.stdout


def test_command_line_fails_on_the_array_alone(built):
    result = run([sys.executable, "-m", "ishlay.checks.ring", str(built / "gds" / "hbt_array.gds")])
    assert result.returncode == 1 and "FAIL" in result.stdout


def test_command_line_fails_on_the_ring_alone(built):
    result = run([sys.executable, "-m", "ishlay.checks.ring", str(built / "gds" / "guard_ring.gds")])
    assert result.returncode == 1 and "no device in the layout" in result.stdout


def test_ring_of_a_given_size(tmp_path):
    result = run([sys.executable, "layout/guard_ring.py", "--build", str(tmp_path), "--inner-um", "10", "6"])
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / "gds" / "guard_ring.json").read_text())
    # Activ 0.5 um with the kit's pSD enclosure of 0.03 um on both of its edges
    assert report["bbox_nm"] == [[-560, -560], [10560, 6560]]
    found, facts = ring.check(tmp_path / "gds" / "guard_ring.gds", no_devices=True)
    assert found == [] and facts["rings"] == 1


def test_ring_too_small_for_its_width_fails(tmp_path):
    result = run([sys.executable, "layout/guard_ring.py", "--build", str(tmp_path), "--inner-um", "1", "1"])
    assert result.returncode != 0 and "too small" in result.stderr
    assert not (tmp_path / "gds" / "guard_ring.gds").exists()


# REQUIRED RINGS
Q1 = "q1=hbt_array"
INNER_BOX, OUTER_BOX = "(2,1;8,5) um", "(-5,-5;25,11) um"


def test_block_with_inner_and_outer_rings_passes(tmp_path):
    found, facts = ring.check(ring_cases.block(tmp_path / "block.gds"), require=[Q1])
    assert found == [] and facts["q1 (hbt_array) in ring"] == INNER_BOX


def test_outer_ring_alone_does_not_meet_the_inner_requirement(tmp_path):
    # the check without requirements passes the block, so a deleted inner ring shows only through --require
    path = ring_cases.block(tmp_path / "block.gds", rings=["outer"])
    assert problems(path) == []
    assert problems(path, require=[Q1]) == [
        f"no ring of its own around q1 (hbt_array): the innermost ring around it, inside {OUTER_BOX}, also "
        "encloses 1 other device shapes, first at 15.035,2.45 um"]


def test_inner_ring_around_the_other_device_too_fails(tmp_path):
    found = problems(ring_cases.block(tmp_path / "block.gds", rings=["wide", "outer"]), require=[Q1])
    assert len(found) == 1 and "inside (2,1;18,5) um, also encloses 1 other device shapes" in found[0]


@pytest.mark.parametrize("wanted", [[Q1, "all=*"], ["all=*", Q1]])
@pytest.mark.parametrize("order", [["middle", "inner", "outer"], ["outer", "inner", "middle"]])
def test_innermost_own_ring_is_reported_in_either_order(tmp_path, order, wanted):
    found, facts = ring.check(ring_cases.block(tmp_path / "block.gds", rings=order), require=wanted)
    assert found == []
    assert facts["q1 (hbt_array) in ring"] == INNER_BOX and facts["all (*) in ring"] == OUTER_BOX


@pytest.mark.parametrize("rings, fails", [(["inner", "outer"], False), (["outer"], True)])
def test_placement_below_another_cell_is_found(tmp_path, rings, fails):
    path = ring_cases.block(tmp_path / "block.gds", rings=rings, wrapped=True)
    assert bool(problems(path, require=[Q1])) == fails


def test_cell_that_draws_its_own_ring_passes(tmp_path):
    path = ring_cases.block(tmp_path / "block.gds", rings=["outer"], own_ring=True, name="hbt_mirror")
    found, facts = ring.check(path, require=["sink=hbt_mirror"])
    assert found == [] and facts["sink (hbt_mirror) in ring"] == "(3,1;5.07,3.9) um"


def test_second_placement_outside_the_inner_ring_fails(tmp_path):
    path = ring_cases.block(tmp_path / "block.gds", placements=[ring_cases.PLACEMENT, (12000, -3000)])
    found = problems(path, require=[Q1])
    assert len(found) == 1 and f"inside {OUTER_BOX}, also encloses 1 other" in found[0]


@pytest.mark.parametrize("wanted", [Q1, "all=*"])
def test_placement_beyond_every_ring_fails(tmp_path, wanted):
    path = ring_cases.block(tmp_path / "block.gds", placements=[ring_cases.PLACEMENT, (30000, 2000)])
    found = problems(path, require=[wanted])
    assert any("no closed ptap ring encloses all of its" in problem for problem in found)


def test_every_device_requirement_takes_the_outer_ring(tmp_path):
    found, facts = ring.check(ring_cases.block(tmp_path / "block.gds"), require=["all=*"])
    assert found == [] and facts["all (*) in ring"] == OUTER_BOX


def test_placement_without_a_device_fails(tmp_path):
    case = Case()
    empty = case.child("hbt_array")
    empty.box(ring_cases.METAL1, 0, 0, 1000, 1000)
    case.place(empty, *ring_cases.PLACEMENT)
    tap_ring(case, *ring_cases.BLOCK_RINGS["inner"])
    tap_ring(case, *ring_cases.BLOCK_RINGS["outer"])
    case.text("VSS", ring_cases.METAL1_TEXT, -3000, -5250)
    case.emitter(*ring_cases.OTHER)
    found = problems(case.write(tmp_path / "empty.gds"), require=[Q1])
    assert found == ["no ring of its own around q1 (hbt_array): its placements hold no device shape, "
                     "so no ring is judged"]


@pytest.mark.parametrize("texts, message", [
    (["q1=absent"], "no cell absent is placed in case"),
    (["q1=case"], "no cell case is placed in case"),
    (["q1"], "is not NAME=CELL"), (["=hbt_array"], "is not NAME=CELL"), (["q1="], "is not NAME=CELL"),
    ([Q1, "q1=hbt_mirror"], "q1 is given twice")])
def test_bad_requirement_is_an_error(tmp_path, texts, message):
    path = ring_cases.block(tmp_path / "block.gds")
    with pytest.raises(LayoutError, match=message):
        ring.check(path, require=texts)
    assert ring.main([str(path)] + [f"--require={text}" for text in texts]) == 2


def test_cell_in_the_file_but_not_placed_is_an_error(tmp_path):
    path = ring_cases.block(tmp_path / "block.gds", placements=[])
    assert problems(path, cell_name="case") == []
    with pytest.raises(LayoutError, match="no cell hbt_array is placed in case"):
        ring.check(path, cell_name="case", require=[Q1])
    assert ring.main([str(path), "--cell", "case", "--require", Q1]) == 2


def test_command_line_names_each_required_ring(tmp_path):
    path = ring_cases.block(tmp_path / "block.gds")
    result = run([sys.executable, "-m", "ishlay.checks.ring", str(path), "--require", Q1, "--require", "all=*"])
    assert result.returncode == 0, result.stdout
    assert f"q1 (hbt_array) in ring {INNER_BOX}" in result.stdout and f"all (*) in ring {OUTER_BOX}" in result.stdout
    alone = ring_cases.block(tmp_path / "alone.gds", rings=["outer"])
    result = run([sys.executable, "-m", "ishlay.checks.ring", str(alone), "--require", Q1])
    assert result.returncode == 1 and "ring check: no ring of its own around q1 (hbt_array)" in result.stdout
