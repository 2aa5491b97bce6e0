import math
import sys

import pytest

from ishlay.checks import latchup
from tests.cases import latchup_cases
from tests.conftest import run

STEP = 360 / latchup.CIRCLE_POINTS


def n_plus_at(distance_nm):
    """A 1 um N+ square whose far edge lies distance_nm to the right of the tie's right edge."""
    return (1000 + distance_nm - 1000, 0, 1000 + distance_nm, 1000)


def problems(tmp_path, **case):
    return latchup.check(latchup_cases.draw(tmp_path / "case.gds", **case))[0]


def corner_box(distance_nm, degrees, grid_nm, outward):
    """A 300 nm N+ square whose far corner lies distance_nm from the tie's upper right corner, on the grid."""
    snap = math.ceil if outward else math.floor
    x = 1000 + snap(distance_nm * math.cos(math.radians(degrees)) / grid_nm) * grid_nm
    y = 1000 + snap(distance_nm * math.sin(math.radians(degrees)) / grid_nm) * grid_nm
    return (x - 300, y - 300, x, y), math.hypot(x - 1000, y - 1000)


# DISTANCE
def test_n_plus_just_inside_20_um_passes(tmp_path):
    assert problems(tmp_path, n_plus=[n_plus_at(19900)]) == []


def test_n_plus_just_past_20_um_fails(tmp_path):
    found = problems(tmp_path, n_plus=[n_plus_at(20100)])
    assert len(found) == 1 and "more than 20 um" in found[0]


def test_n_plus_diagonal_just_inside_passes(tmp_path):
    # corner at 14.0 um in x and y from the tie's corner, 19.8 um away
    assert problems(tmp_path, n_plus=[(14000, 14000, 15000, 15000)]) == []


def test_n_plus_diagonal_just_past_fails(tmp_path):
    # nearest corner at 14.2 um in x and y, 20.08 um away, though each axis is inside 20 um
    assert problems(tmp_path, n_plus=[(15200, 15200, 16000, 16000)])


def test_long_n_plus_with_a_far_end_fails(tmp_path):
    # the kit's deck accepts an N+ area that touches the reach anywhere; every part must be inside here
    assert problems(tmp_path, n_plus=[(2000, 0, 26000, 1000)])


@pytest.mark.parametrize("order", [[n_plus_at(5000), n_plus_at(30000)], [n_plus_at(30000), n_plus_at(5000)]])
def test_one_far_area_fails_in_either_order(tmp_path, order):
    found = problems(tmp_path, n_plus=order)
    assert len(found) == 1 and found[0].startswith("1 parts")


# DATABASE UNIT
@pytest.mark.parametrize("dbu, distance, fails", [(0.002, 30000, True), (0.002, 19900, False),
                                                  (0.0005, 12000, False), (0.0005, 20100, True)])
def test_distance_follows_the_database_unit(tmp_path, dbu, distance, fails):
    assert bool(problems(tmp_path, n_plus=[n_plus_at(distance)], dbu=dbu)) == fails


# REACH POLYGON
@pytest.mark.parametrize("degrees", [7.5 * STEP, 16 * STEP, 31.5 * STEP, 32 * STEP, 57.5 * STEP])
def test_corner_half_a_nanometre_past_20_um_fails(tmp_path, degrees):
    box, distance = corner_box(20000.5, degrees, 0.5, outward=True)
    assert 20000.5 <= distance < 20001.5
    assert problems(tmp_path, n_plus=[box], dbu=0.0005)


@pytest.mark.parametrize("degrees", [7.5 * STEP, 16 * STEP, 31.5 * STEP, 32 * STEP, 57.5 * STEP])
def test_corner_3_nm_inside_20_um_passes(tmp_path, degrees):
    box, distance = corner_box(19997, degrees, 0.5, outward=False)
    assert 19996 < distance <= 19997
    assert problems(tmp_path, n_plus=[box], dbu=0.0005) == []


@pytest.mark.xfail(strict=True, reason="known miss: between two vertices the reach polygon falls up to 1.6 nm "
                   "short of the 20 um circle, so a legal corner 0.5 nm inside it is flagged")
def test_corner_half_a_nanometre_inside_20_um_passes(tmp_path):
    box, distance = corner_box(19999.5, 31.5 * STEP, 0.5, outward=False)
    assert 19998.5 < distance <= 19999.5
    assert problems(tmp_path, n_plus=[box], dbu=0.0005) == []


def test_every_reach_vertex_lies_on_or_inside_the_circle():
    for radius in (20000, 40000, 10000, 12345.6):
        for point in latchup.reach(radius).each_point_hull():
            assert math.hypot(point.x, point.y) <= radius


# WELLS AND BLOCKS
def test_n_plus_in_nwell_or_under_nsd_block_is_not_judged(tmp_path):
    near, far = n_plus_at(5000), n_plus_at(30000)
    assert problems(tmp_path, n_plus=[near, far], nwell=[(29000, -500, 32000, 1500)]) == []
    assert problems(tmp_path, n_plus=[near, far], blocked=[(29000, -500, 32000, 1500)]) == []


# TIES
def test_tie_without_contact_does_not_count(tmp_path):
    found = problems(tmp_path, n_plus=[n_plus_at(5000)], contact=None)
    assert found == ["1 N+ areas and no substrate tie (a contact inside a ptap, under Metal1)"]


def test_tie_whose_contact_has_no_metal1_does_not_count(tmp_path):
    assert problems(tmp_path, n_plus=[n_plus_at(5000)], metal=False)


def test_contact_on_field_oxide_at_the_tie_edge_does_not_count(tmp_path):
    assert problems(tmp_path, n_plus=[n_plus_at(5000)], contact=(1000, 420, 1160, 580))


def test_contact_on_butted_n_plus_does_not_count(tmp_path):
    # the Activ runs on from the tie, and the part past the pSD edge at x = 1100 nm is N+
    found = problems(tmp_path, activ=[(1000, 0, 2000, 1000)], contact=(1100, 420, 1260, 580))
    assert found and "no substrate tie" in found[0]


def test_contact_across_the_psd_edge_does_not_count(tmp_path):
    assert problems(tmp_path, activ=[(1000, 0, 2000, 1000)], contact=(1020, 420, 1180, 580))


def test_contact_inside_butted_tie_counts(tmp_path):
    assert problems(tmp_path, activ=[(1000, 0, 2000, 1000)], contact=(900, 420, 1060, 580)) == []


# CONTACT HALF ON THE TIE
# Half of the contact lands on the tie's Activ and half beyond its edge, inside the pSD. Such a contact breaks the
# kit's Cnt.c as the rule is written, and the check refuses it as a tie and says so.
HALF_ON_TIE = (920, 420, 1080, 580)
N_PLUS_6_UM = [(6000, 0, 7000, 1000)]
NSD_6_UM = [(latchup_cases.NSD, (5900, -100, 7100, 1100))]
PARTIAL_NOTE = "1 contacts only partly on a ptap are not counted as ties"


def test_contact_half_on_the_tie_is_refused_with_its_reason(tmp_path):
    path = latchup_cases.draw(tmp_path / "half.gds", n_plus=N_PLUS_6_UM, contact=HALF_ON_TIE, more=NSD_6_UM)
    found, facts = latchup.check(path)
    assert found == [f"1 N+ areas and no substrate tie (a contact inside a ptap, under Metal1), and {PARTIAL_NOTE}"]
    assert facts["partial_contacts"] == 1 and facts["ties"] == 0


@pytest.mark.parametrize("left, partial", [(840, 0), (841, 1)])
def test_contact_at_the_tie_edge(tmp_path, left, partial):
    # the contact is 160 nm wide, so from x = 840 nm its right edge lies on the Activ edge at 1000 nm
    found, facts = latchup.check(latchup_cases.draw(tmp_path / "edge.gds", n_plus=N_PLUS_6_UM,
                                                    contact=(left, 420, left + 160, 580)))
    assert bool(found) == bool(partial) and facts["partial_contacts"] == partial


def test_far_n_plus_beside_a_contact_half_on_its_tie_names_the_contact(tmp_path):
    # a whole tie 30 um off carries the check, the contact half on the tie at the origin does not
    far_tie = [(latchup_cases.ACTIV, (-31000, 0, -30000, 1000)), (latchup_cases.PSD, (-31100, -100, -29900, 1100)),
               (latchup_cases.CONT, (-30580, 420, -30420, 580)), (latchup_cases.METAL1, (-30630, 370, -30370, 630))]
    found = problems(tmp_path, n_plus=N_PLUS_6_UM, contact=HALF_ON_TIE, more=far_tie)
    assert len(found) == 1 and "more than 20 um" in found[0] and found[0].endswith(PARTIAL_NOTE)


@pytest.mark.xfail(strict=True, reason="known miss: a contact only partly on the ptap is not counted as a tie, "
                   "though its part on the p+ diffusion ties the substrate and the kit's deck passes the case; "
                   "such a contact breaks the kit's 0.07 um Activ enclosure of a contact")
def test_contact_half_on_the_tie_counts(tmp_path):
    assert problems(tmp_path, n_plus=N_PLUS_6_UM, contact=HALF_ON_TIE, more=NSD_6_UM) == []


# NOTHING TO JUDGE
def test_layout_without_n_plus_fails_unless_told(tmp_path):
    path = latchup_cases.draw(tmp_path / "tie.gds")
    found, facts = latchup.check(path)
    assert found == ["no N+ area in the layout, so nothing is judged (a cell without N+ says --no-n-plus)"]
    assert latchup.check(path, no_n_plus=True)[0] == []
    assert latchup.main([str(path)]) == 1 and latchup.main([str(path), "--no-n-plus"]) == 0


def test_n_plus_is_judged_even_when_told_there_is_none(tmp_path):
    assert latchup.check(latchup_cases.draw(tmp_path / "far.gds", n_plus=[n_plus_at(30000)]), no_n_plus=True)[0]


# BUILT LAYOUTS
def test_built_primitives_pass(built):
    assert latchup.check(built / "gds" / "hbt_array.gds")[0] == []
    assert latchup.check(built / "gds" / "guard_ring.gds", no_n_plus=True)[0] == []


def test_built_array_command_line(built):
    result = run([sys.executable, "-m", "ishlay.checks.latchup", str(built / "gds" / "hbt_array.gds")])
    assert result.returncode == 0 and "latch-up: PASS" in result.stdout, result.stdout
