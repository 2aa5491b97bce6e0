import pytest

from ishlay.checks import latchup
from tests.cases import latchup_cases


def n_plus_at(distance_nm):
    """A 1 um N+ square whose far edge lies distance_nm to the right of the tie's right edge."""
    return (1000 + distance_nm - 1000, 0, 1000 + distance_nm, 1000)


def problems(tmp_path, **case):
    return latchup.check(latchup_cases.draw(tmp_path / "case.gds", **case))[0]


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


def test_n_plus_in_nwell_or_under_nsd_block_is_not_judged(tmp_path):
    far = n_plus_at(30000)
    assert problems(tmp_path, n_plus=[far], nwell=[(29000, -500, 32000, 1500)]) == []
    assert problems(tmp_path, n_plus=[far], blocked=[(29000, -500, 32000, 1500)]) == []


def test_tie_without_contact_does_not_count(tmp_path):
    found = problems(tmp_path, n_plus=[n_plus_at(5000)], contact=False)
    assert found == ["1 N+ areas and no contacted substrate tie"]


def test_built_primitives_pass(built):
    for cell in ("hbt_array", "guard_ring"):
        assert latchup.check(built / "gds" / f"{cell}.gds")[0] == []
