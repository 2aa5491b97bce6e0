import os
import sys

import pytest

from ishlay import kit
from ishlay.layout import pcell
from tests.conftest import run


def env_without(*names, **extra):
    env = {k: v for k, v in os.environ.items() if k not in names}
    env.update(extra)
    return env


def test_missing_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_unknown_kit_fails_clearly(monkeypatch):
    monkeypatch.setenv("ISHLAY_KIT", "nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.kit_root()


def test_kit_missing_under_pdk_root_fails_clearly(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        kit.kit_root()


@pytest.mark.parametrize("env,message", [
    (env_without("PDK_ROOT"), "PDK_ROOT is not set"),
    (env_without(ISHLAY_KIT="nokit"), "kit 'nokit' is not supported"),
], ids=["no_pdk_root", "nokit"])
def test_generator_stops_with_the_kit_message(tmp_path, env, message):
    result = run([sys.executable, "layout/hbt_array.py", "--build", str(tmp_path)], env=env)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "gds" / "hbt_array.gds").exists()


@pytest.mark.parametrize("script,options", [
    ("tech/make_tech.py", ["--out"]),
    ("layout/hbt_array.py", ["--build"]),
    ("layout/guard_ring.py", ["--inner-um", "10", "6", "--build"]),
    ("layout/rppd_pair.py", ["--build"]),
    ("layout/hbt_mirror.py", ["--build"]),
    ("cells/write_netlists.py", ["--out"]),
    ("benches/rppd_mismatch.py", ["--dir"]),
    ("layout/cmim_array.py", ["--build"]),
], ids=["make_tech", "hbt_array", "guard_ring", "rppd_pair", "hbt_mirror", "write_netlists", "rppd_mismatch",
        "cmim_array"])
def test_every_entry_point_stops_on_an_unknown_kit(tmp_path, script, options):
    result = run([sys.executable, script, *options, str(tmp_path)], env=env_without(ISHLAY_KIT="nokit"))
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr
    assert list(tmp_path.iterdir()) == []


# SHIELDED STRIP
@pytest.mark.parametrize("script,options", [
    ("layout/shielded_strip.py", ["--build", "{out}"]),
    ("benches/strip_field.py", []),
    ("benches/strip_z0.py", ["--c-ff-per-um", "0.1"]),
], ids=["shielded_strip", "strip_field", "strip_z0"])
def test_every_strip_entry_point_stops_on_an_unknown_kit(tmp_path, script, options):
    result = run([sys.executable, script, *(option.format(out=tmp_path) for option in options)],
                 env=env_without(ISHLAY_KIT="nokit"))
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_pcell_that_raises_fails(tmp_path):
    with pytest.raises(pcell.PCellError, match="failed to generate"):
        pcell.generate("npn13G2", {"Nx": 2, "le": "junk"}, "bad", tmp_path)
    assert not (tmp_path / "bad.gds").exists()


def test_unknown_pcell_and_parameter_fail(tmp_path):
    with pytest.raises(pcell.PCellError, match="no PCell"):
        pcell.generate("npn99", {}, "bad", tmp_path)
    with pytest.raises(pcell.PCellError, match="has no parameters"):
        pcell.generate("npn13G2", {"Nz": 2}, "bad", tmp_path)


@pytest.mark.parametrize("nx", [0, 11, "10", 2.0])
def test_npn_outside_the_model_range_is_refused(tmp_path, nx):
    with pytest.raises(pcell.PCellError, match="from 1 to 10"):
        pcell.npn13g2(nx, tmp_path)


def test_pcell_failure_stops_the_build(tmp_path):
    # a kit folder without the PCell library: klayout starts but cannot draw the device
    fake = tmp_path / "pdk"
    (fake / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    build = tmp_path / "build"
    result = run(["make", "layouts", f"BUILD={build}", f"PDK_ROOT={fake}"], env=env_without(PDK_ROOT=str(fake)))
    assert result.returncode != 0
    assert "failed to generate" in result.stderr
    assert not (build / "gds" / "hbt_array.gds").exists()
    assert not (build / "gds" / "guard_ring.gds").exists()


def test_each_klayout_run_gets_its_own_temporary_folder(tmp_path, monkeypatch):
    # The kit's PCell library writes and removes a file of fixed name in the temporary folder, so parallel runs that
    # share one folder remove each other's file. Two runs must see two different folders, both existing while they run.
    seen = []

    def fake_run(command, env, **kwargs):
        folder = env["TMPDIR"]
        seen.append((folder, os.path.isdir(folder)))
        raise FileNotFoundError("klayout")

    monkeypatch.setattr(pcell.subprocess, "run", fake_run)
    for _ in range(2):
        with pytest.raises(pcell.PCellError):
            pcell.generate("npn13G2", {"Nx": 1}, "cell", tmp_path)
    (first, first_existed), (second, second_existed) = seen
    assert first_existed and second_existed
    assert first != second
    assert not os.path.exists(first) and not os.path.exists(second)


# VARIANTS ALREADY DRAWN
def test_a_variant_already_drawn_is_read_and_a_changed_one_drawn_again(tmp_path, monkeypatch):
    from ishlay.layout import pcell

    first = pcell.generate("rppd", {"w": "0.5u", "l": "2u"}, "rppd_case", tmp_path)

    def refuse(*args, **kwargs):
        raise AssertionError("klayout ran")

    monkeypatch.setattr(pcell.subprocess, "run", refuse)
    assert pcell.generate("rppd", {"w": "0.5u", "l": "2u"}, "rppd_case", tmp_path) == first
    with pytest.raises(AssertionError, match="klayout ran"):
        pcell.generate("rppd", {"w": "0.5u", "l": "3u"}, "rppd_case", tmp_path)


def test_a_garbled_meta_is_drawn_again(tmp_path, monkeypatch):
    from ishlay.layout import pcell

    pcell.generate("rppd", {"w": "0.5u", "l": "2u"}, "rppd_case", tmp_path)
    (tmp_path / "rppd_case.json").write_text("{not json")
    calls = []
    real = pcell.subprocess.run
    monkeypatch.setattr(pcell.subprocess, "run", lambda *a, **k: calls.append(1) or real(*a, **k))
    meta = pcell.generate("rppd", {"w": "0.5u", "l": "2u"}, "rppd_case", tmp_path)
    assert calls == [1] and meta["params"] == {"w": "0.5u", "l": "2u"}
