import sys

import pytest

from ishlay import techfile
from ishlay.checks import wide_space
from tests.cases import wide_space_cases as cases
from tests.conftest import run

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def problems(path):
    found, _ = wide_space.check(path)
    return found


def drawn(tmp_path, boxes):
    return cases.draw(tmp_path / "case.gds", boxes)


# WIDE LINES
@pytest.mark.parametrize("space, fails", [(0.215, True), (0.22, False)])
def test_metal1_beside_wide_line(tmp_path, space, fails):
    assert bool(problems(drawn(tmp_path, cases.beside("Metal1", 0.31, 2.0, space)))) == fails


def test_metal1_beside_line_at_the_width_limit_passes(tmp_path):
    assert problems(drawn(tmp_path, cases.beside("Metal1", 0.3, 2.0, 0.2))) == []


@pytest.mark.parametrize("run_um, fails", [(1.0, False), (1.01, True)])
def test_metal1_run_must_pass_one_um(tmp_path, run_um, fails):
    # the line itself is longer, only the stretch beside the neighbour counts
    boxes = cases.beside("Metal1", 0.31, run_um, 0.2, length=5.0)
    assert bool(problems(drawn(tmp_path, boxes))) == fails


@pytest.mark.parametrize("layer", METALS[1:])
@pytest.mark.parametrize("space, fails", [(0.235, True), (0.24, False)])
def test_upper_metals_beside_wide_line(tmp_path, layer, space, fails):
    assert bool(problems(drawn(tmp_path, cases.beside(layer, 0.4, 2.0, space)))) == fails


def test_metal2_beside_line_at_the_width_limit_passes(tmp_path):
    assert problems(drawn(tmp_path, cases.beside("Metal2", 0.39, 2.0, 0.22))) == []


# ARMS IN LINE
# A narrow arm in line with a wide line's edge, the neighbour's space below the wide-line space and at or above
# the plain one; the run beside the wide part alone counts.
ARMS = [("Metal3", 0.39, 0.235), ("Metal1", 0.16, 0.215), ("Metal3", 0, 0.235)]


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("layer, arm, space", ARMS)
def test_narrow_arm_in_line_adds_no_run(tmp_path, layer, arm, space, mirrored):
    assert problems(drawn(tmp_path, cases.arm_in_line(layer, 1.0, arm, space, mirrored))) == []


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("layer, arm, space", ARMS)
def test_run_just_past_one_um_beside_a_line_with_an_arm_fails(tmp_path, layer, arm, space, mirrored):
    found = problems(drawn(tmp_path, cases.arm_in_line(layer, 1.005, arm, space, mirrored)))
    assert len(found) == 1 and f"smallest {space:g} um" in found[0]


# VERY WIDE LINES
@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("space, fails", [(0.55, True), (0.6, False)])
def test_beside_very_wide_line(tmp_path, layer, space, fails):
    found = problems(drawn(tmp_path, cases.beside(layer, 10.5, 11.0, space)))
    assert bool(found) == fails
    assert all("wider than 10 um" in problem for problem in found)


def test_very_wide_line_with_a_ten_um_run_passes(tmp_path):
    assert problems(drawn(tmp_path, cases.beside("Metal3", 10.5, 10.0, 0.55, length=11.0))) == []


@pytest.mark.parametrize("layer", METALS[1:])
@pytest.mark.parametrize("run_um, fails", [(1.0, False), (1.01, True)])
def test_upper_metals_run_must_pass_one_um(tmp_path, layer, run_um, fails):
    boxes = cases.beside(layer, 0.4, run_um, 0.22, length=5.0)
    assert bool(problems(drawn(tmp_path, boxes))) == fails


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("width_um, fails", [(10.0, False), (10.005, True)])
def test_very_wide_width_must_pass_ten_um(tmp_path, layer, width_um, fails):
    # 0.3 um keeps clear of the narrower rule of every metal
    assert bool(problems(drawn(tmp_path, cases.beside(layer, width_um, 11.0, 0.3)))) == fails


@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("run_um, fails", [(10.0, False), (10.01, True)])
def test_very_wide_run_must_pass_ten_um(tmp_path, layer, run_um, fails):
    boxes = cases.beside(layer, 10.5, run_um, 0.3, length=12.0)
    assert bool(problems(drawn(tmp_path, boxes))) == fails


# TOPMETAL2
@pytest.mark.parametrize("space, fails", [(4.9, True), (4.995, True), (5.0, False)])
def test_topmetal2_beside_wide_line(tmp_path, space, fails):
    assert bool(problems(drawn(tmp_path, cases.beside("TopMetal2", 5.5, 51.0, space, neighbour=2.0)))) == fails


@pytest.mark.parametrize("width_um, fails", [(5.0, False), (5.005, True)])
def test_topmetal2_width_must_pass_five_um(tmp_path, width_um, fails):
    assert bool(problems(drawn(tmp_path, cases.beside("TopMetal2", width_um, 51.0, 4.9, neighbour=2.0)))) == fails


@pytest.mark.parametrize("run_um, fails", [(50.0, False), (50.01, True)])
def test_topmetal2_run_must_pass_fifty_um(tmp_path, run_um, fails):
    boxes = cases.beside("TopMetal2", 5.5, run_um, 4.9, length=60.0, neighbour=2.0)
    assert bool(problems(drawn(tmp_path, boxes))) == fails


# DATABASE UNIT
@pytest.mark.parametrize("dbu", [0.002, 0.0005])
@pytest.mark.parametrize("width_um, space, fails", [(0.39, 0.22, False), (0.394, 0.22, True), (0.394, 0.24, False)])
def test_metal2_limits_at_other_database_units(tmp_path, dbu, width_um, space, fails):
    # 0.39 um is an odd count of 2 nm units, so half the width is not whole there
    path = cases.draw(tmp_path / "dbu.gds", cases.beside("Metal2", width_um, 2.0, space), dbu=dbu)
    assert bool(problems(path)) == fails


# SLANTED LINES
# offsets across of 45-degree lines less than 1.4 nm wider than each limit, with a space below that limit
SLANTED_45 = [("Metal1", 425, 283, 3000), ("Metal2", 552, 312, 3000), ("Metal3", 552, 312, 3000),
              ("Metal4", 552, 312, 3000), ("Metal5", 552, 312, 3000), ("Metal1", 14143, 778, 40000),
              ("TopMetal2", 7072, 6930, 100000)]


@pytest.mark.parametrize("layer, offset, gap, length", SLANTED_45)
def test_slanted_line_just_past_the_width_fails(tmp_path, layer, offset, gap, length):
    path = cases.draw(tmp_path / "slant.gds", [], cases.slanted(layer, offset, gap, length_nm=length))
    assert problems(path)


@pytest.mark.parametrize("layer, offset, gap, length", SLANTED_45)
def test_slanted_line_just_inside_the_width_passes(tmp_path, layer, offset, gap, length):
    path = cases.draw(tmp_path / "slant.gds", [], cases.slanted(layer, offset - 1, gap, length_nm=length))
    assert problems(path) == []


def test_line_of_another_slope_just_past_the_width_fails(tmp_path):
    # climbs 3 for 1 across, 318 nm across is 301.7 nm wide, and 211 nm across is 200.2 nm apart
    path = cases.draw(tmp_path / "slant.gds", [], cases.slanted("Metal1", 318, 211, rise=(1, 3)))
    assert problems(path)


@pytest.mark.xfail(strict=True, reason="known miss: a slanted line less than about 0.1 database units wider than "
                   "its limit vanishes when it is shrunk and regrown on the eightfold grid")
def test_line_a_twentieth_of_a_unit_past_the_width_fails(tmp_path):
    # climbs 5 for 1 across, 306 nm across is 300.06 nm wide, and 205 nm across is 201.0 nm apart
    path = cases.draw(tmp_path / "slant.gds", [], cases.slanted("Metal1", 306, 205, rise=(1, 5)))
    assert problems(path)


# NOTHING TO JUDGE
def test_layout_without_any_metal_of_the_table_fails(tmp_path):
    path = cases.draw(tmp_path / "empty.gds", [])
    found, facts = wide_space.check(path)
    assert facts["layers"] == 0 and len(found) == 1 and "nothing is judged" in found[0]
    assert wide_space.main([str(path)]) == 1


# REPORT
@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_space_is_reported_in_either_order(tmp_path, reverse):
    boxes = [("Metal1", -0.4, 0.0, -0.2, 2.0), ("Metal1", 0.0, 0.0, 0.31, 2.0), ("Metal1", 0.41, 0.0, 0.61, 2.0)]
    found, facts = wide_space.check(drawn(tmp_path, boxes[::-1] if reverse else boxes))
    assert len(found) == 1 and "smallest 0.1 um" in found[0]
    assert facts["violations"] == 2 and facts["smallest"] == 0.1


# RULE VALUES
def test_table_is_the_kits(kit_drc_rules):
    rules = {(rule["name"], rule["layer"]): rule for rule in techfile.wide_space_rules(techfile.read_tech())}
    expected = {("M1.e", "Metal1"): ("M1_e_w", "M1_e_cr", "M1_e"), ("M1.f", "Metal1"): ("M1_f_w", "M1_f_cr", "M1_f"),
                ("TM2.bR", "TopMetal2"): ("TM2_bR_w", "TM2_bR_cr", "TM2_bR")}
    for layer in METALS[1:]:
        expected[("Mn.e", layer)] = ("Mn_e_w", "Mn_e_cr", "Mn_e")
        expected[("Mn.f", layer)] = ("Mn_f_w", "Mn_f_cr", "Mn_f")
    assert set(rules) == set(expected)
    for key, names in expected.items():
        values = tuple(round(kit_drc_rules[name] * 1000) for name in names)
        assert (rules[key]["width"], rules[key]["run"], rules[key]["space"]) == values


# BUILT LAYOUTS
@pytest.mark.parametrize("name", ["hbt_array", "guard_ring"])
def test_built_layout_passes(built, name):
    result = run([sys.executable, "-m", "ishlay.checks.wide_space", str(built / "gds" / f"{name}.gds")])
    assert result.returncode == 0 and "wide space: PASS" in result.stdout, result.stdout
