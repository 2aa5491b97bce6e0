import sys

import pytest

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


# VERY WIDE LINES
@pytest.mark.parametrize("layer", METALS)
@pytest.mark.parametrize("space, fails", [(0.55, True), (0.6, False)])
def test_beside_very_wide_line(tmp_path, layer, space, fails):
    found = problems(drawn(tmp_path, cases.beside(layer, 10.5, 11.0, space)))
    assert bool(found) == fails
    assert all("wider than 10 um" in problem for problem in found)


def test_very_wide_line_with_a_ten_um_run_passes(tmp_path):
    assert problems(drawn(tmp_path, cases.beside("Metal3", 10.5, 10.0, 0.55, length=11.0))) == []


@pytest.mark.parametrize("space, fails", [(4.9, True), (5.0, False)])
def test_topmetal2_beside_wide_line(tmp_path, space, fails):
    assert bool(problems(drawn(tmp_path, cases.beside("TopMetal2", 5.5, 51.0, space, neighbour=2.0)))) == fails


# REPORT
@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_space_is_reported_in_either_order(tmp_path, reverse):
    boxes = [("Metal1", -0.4, 0.0, -0.2, 2.0), ("Metal1", 0.0, 0.0, 0.31, 2.0), ("Metal1", 0.41, 0.0, 0.61, 2.0)]
    found, facts = wide_space.check(drawn(tmp_path, boxes[::-1] if reverse else boxes))
    assert len(found) == 1 and "smallest 0.1 um" in found[0]
    assert facts["violations"] == 2 and facts["smallest"] == 0.1


# BUILT LAYOUTS
@pytest.mark.parametrize("name", ["hbt_array", "guard_ring"])
def test_built_layout_passes(built, name):
    result = run([sys.executable, "-m", "ishlay.checks.wide_space", str(built / "gds" / f"{name}.gds")])
    assert result.returncode == 0 and "wide space: PASS" in result.stdout, result.stdout
