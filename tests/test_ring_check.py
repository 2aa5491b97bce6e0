import json
import sys

import klayout.db as kdb
import pytest

from ishlay.checks import ring
from tests.cases import ring_cases
from tests.conftest import run

INSIDE, OUTSIDE = (4000, 2000), (12000, 2000)


def problems(path):
    found, _ = ring.check(path)
    return found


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


def test_ring_without_vss_label_fails(tmp_path):
    found = problems(ring_cases.draw(tmp_path / "nolabel.gds", label="VDD"))
    assert found == ["no VSS label on the ring's Metal1"]


def test_device_inside_passes(tmp_path):
    assert problems(ring_cases.draw(tmp_path / "in.gds", devices=[INSIDE])) == []


@pytest.mark.parametrize("x, fails", [(9950, False), (9955, True)])
def test_device_at_the_ring_inner_edge(tmp_path, x, fails):
    # the case ring's inner edge (Metal1 over ptap) lies at x = 10020 nm, and an emitter box is 70 nm wide
    assert bool(problems(ring_cases.draw(tmp_path / "edge.gds", devices=[(x, 2000)]))) == fails


@pytest.mark.parametrize("order", [[INSIDE, OUTSIDE], [OUTSIDE, INSIDE]])
def test_device_outside_fails_in_either_order(tmp_path, order):
    found = problems(ring_cases.draw(tmp_path / "out.gds", devices=order))
    assert len(found) == 1 and "outside the ring" in found[0]


def test_built_guard_ring_encloses_built_hbt_array(built, tmp_path):
    # both cells placed at their own origins, as the generators size them
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "guard_ring.gds"))
    layout.read(str(built / "gds" / "hbt_array.gds"))
    top = layout.create_cell("both")
    for name in ("guard_ring", "hbt_array"):
        top.insert(kdb.CellInstArray(layout.cell(name).cell_index(), kdb.Trans()))
    layout.write(str(tmp_path / "both.gds"))
    found, facts = ring.check(tmp_path / "both.gds", "both")
    assert found == [] and facts["devices"] == 20


def test_command_line_fails_on_the_array_alone(built):
    result = run([sys.executable, "-m", "ishlay.checks.ring", str(built / "gds" / "hbt_array.gds")])
    assert result.returncode == 1 and "FAIL" in result.stdout


def test_ring_of_a_given_size(tmp_path):
    result = run([sys.executable, "layout/guard_ring.py", "--build", str(tmp_path), "--inner-um", "10", "6"])
    assert result.returncode == 0, result.stderr
    report = json.loads((tmp_path / "gds" / "guard_ring.json").read_text())
    # Activ 0.5 um plus pSD 0.1 um beyond it on the outer edge, and 0.1 um of pSD inside
    assert report["bbox_nm"] == [[-700, -700], [10700, 6700]]
    found, facts = ring.check(tmp_path / "gds" / "guard_ring.gds")
    assert found == [] and facts["rings"] == 1


def test_ring_too_small_for_its_width_fails(tmp_path):
    result = run([sys.executable, "layout/guard_ring.py", "--build", str(tmp_path), "--inner-um", "1", "1"])
    assert result.returncode != 0 and "too small" in result.stderr
    assert not (tmp_path / "gds" / "guard_ring.gds").exists()
