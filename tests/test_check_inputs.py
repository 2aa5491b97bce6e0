import pytest

from ishlay.checks import latchup, ring, wide_space
from ishlay.checks.common import LayoutError
from tests.cases import ring_cases
from tests.conftest import run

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


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_unknown_kit_stops_the_check(tmp_path, check, monkeypatch, capsys):
    path = ring_cases.draw(tmp_path / "case.gds")
    monkeypatch.setenv("ISHLAY_KIT", "nokit")
    assert check.main([str(path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().out


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_placed_layout_that_is_missing_is_an_error(tmp_path, check):
    path = ring_cases.draw(tmp_path / "case.gds")
    assert check.main([str(path), "--with", str(tmp_path / "absent.gds")]) == 2


def test_make_checks_runs_every_check_on_every_cell():
    result = run(["make", "-n", "checks", "BUILD=build"])
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "for entry in guard_ring:hbt_array hbt_mirror;" in text
    assert "*:*) " in text and "ishlay.checks.ring build/gds/${entry%%:*}.gds --with build/gds/${entry#*:}.gds;;" in text
    assert "ishlay.checks.ring build/gds/$entry.gds;;" in text
    assert ("for cell in hbt_array guard_ring rppd_pair hbt_mirror cmim_array shielded_strip lna_bias lna_q1 "
            "lna_follower lna_cin lna_cb lna_cout lna_bypass;") in text
    assert "ishlay.checks.latchup" in text and "ishlay.checks.wide_space" in text
    assert ('case " guard_ring rppd_pair cmim_array shielded_strip lna_cin lna_cb lna_cout lna_bypass " in'
            in text)
    assert "for entry in lna_q1:q1=hbt_array lna_follower:sink=hbt_mirror lna_bias;" in text
    assert 'ishlay.checks.ring build/gds/${entry%%:*}.gds --require "${entry#*:}";;' in text
    assert "ishlay.checks.strip build/gds/shielded_strip.gds" in text
    assert "ishlay.measure.straps build/gds/hbt_array.gds --limit 1 --judge B,E" in text
    assert "ishlay.measure.paths build/gds/lna_q1.gds --report build/gds/lna_q1.json" in text
