import pytest

from ishlay.checks import latchup, ring, wide_space
from ishlay.checks.common import LayoutError
from tests.cases import ring_cases

CHECKS = [ring, latchup, wide_space]


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_missing_layout_is_an_error(tmp_path, check):
    with pytest.raises(LayoutError, match="no such layout"):
        check.check(tmp_path / "absent.gds")
    assert check.main([str(tmp_path / "absent.gds")]) == 2


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_garbled_layout_is_an_error(tmp_path, check):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream")
    with pytest.raises(LayoutError, match="not readable"):
        check.check(garbled)
    assert check.main([str(garbled)]) == 2


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_unknown_cell_is_an_error(tmp_path, check):
    path = ring_cases.draw(tmp_path / "case.gds")
    with pytest.raises(LayoutError, match="no cell"):
        check.check(path, "absent")
    assert check.main([str(path), "--cell", "absent"]) == 2
