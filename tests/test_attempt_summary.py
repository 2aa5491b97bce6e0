import sys

import pytest

from tests.conftest import ROOT, run

sys.path.insert(0, str(ROOT / "benches"))
import attempt_summary  # noqa: E402


def folder(tmp_path, name, runs):
    """A signoff sim folder with one run a (bench, point, log text) entry."""
    for bench, point, text, post in runs:
        path = tmp_path / name / "spec" / bench / point
        path.mkdir(parents=True)
        (path / "run.log").write_text(text)
        if post is not None:
            (path / "post.log").write_text(post)
    return tmp_path / name


def test_rows_of_the_specification():
    limits = attempt_summary.rows()
    assert limits["nf"] == ("noise.nf_max_db", "max", 4.5) and limits["s21"] == ("sp.s21_min_db", "min", 10.0)
    assert "nf_stretch" not in limits and "s22" not in limits
    # the project's own rows too
    assert limits["latch"] == ("latch.latch_error_pct", "max", 5.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_max_and_a_min_row_in_either_order(tmp_path, order):
    nf = [("noise", "tt_temp_27", "nf_max_db = 4.2\n", None), ("noise", "slow_temp_85", "nf_max_db = 4.6\n", None)]
    s21 = [("sp", "tt_temp_27", "", "s21_min_db = 12.0\n"), ("sp", "slow_temp_85", "", "s21_min_db = 9.9\n")]
    if order:
        nf.reverse()
        s21.reverse()
    found = attempt_summary.worst([folder(tmp_path, "a", nf[:1] + s21[:1]), folder(tmp_path, "b", nf[1:] + s21[1:])],
                                  attempt_summary.rows())
    assert found["nf"] == (4.6, "slow_temp_85") and found["s21"] == (9.9, "slow_temp_85")


@pytest.mark.parametrize("value, verdict", [("4.49", "met"), ("4.51", "missed")])
def test_just_inside_and_past_the_limit(tmp_path, value, verdict):
    path = folder(tmp_path, "a", [("noise", "slow_temp_85", f"nf_max_db = {value}\n", None)])
    result = run([sys.executable, "benches/attempt_summary.py", str(path)])
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("nf:"))
    assert f"{verdict} by 0.01" in line
    assert "s11: not measured" in result.stdout


def test_missing_folder_fails(tmp_path):
    result = run([sys.executable, "benches/attempt_summary.py", str(tmp_path / "absent")])
    assert result.returncode == 2 and "no spec folder" in result.stderr


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "a" / "spec").mkdir(parents=True)
    with pytest.raises(attempt_summary.SummaryError, match="no run"):
        attempt_summary.worst([tmp_path / "a"], attempt_summary.rows())


def test_figure_that_is_not_finite_fails(tmp_path):
    path = folder(tmp_path, "a", [("noise", "slow_temp_85", "nf_max_db = nan\n", None)])
    with pytest.raises(attempt_summary.SummaryError, match="nan"):
        attempt_summary.worst([path], attempt_summary.rows())


# START-UP DEVICES
def startup(tmp_path, name, points):
    return folder(tmp_path, name, [("startup", point, text, None) for point, text in points])


@pytest.mark.parametrize("order", [0, 1])
def test_device_worst_in_either_order(tmp_path, order):
    low = ("fast_temp_85", "ramp 10e-9 mos xdut.xbias.xmp3 vmax 1.2\nramp 100e-6 mos xdut.xbias.xmp3 vmax 0.7\n")
    high = ("slow_temp_-40", "ramp 10e-9 mos xdut.xbias.xmp3 vmax 1.5\nramp 10e-9 mos xdut.xbias.xmnk vmax 0.9\n")
    points = [low, high] if order else [high, low]
    found = attempt_summary.device_worst([startup(tmp_path, "a", points[:1]), startup(tmp_path, "b", points[1:])])
    assert found == {"xmp3": (1.5, "slow_temp_-40", "10e-9"), "xmnk": (0.9, "slow_temp_-40", "10e-9")}


def test_devices_printed_worst_first(tmp_path):
    path = startup(tmp_path, "a", [("tt_temp_27", "ramp 10e-9 mos xdut.xbias.xmp1 vmax 1.1\n"
                                                  "ramp 10e-9 mos xdut.xbias.xmp2 vmax 1.61\n"
                                                  "settle_error_pct = 0.01\nmos_vmax_v = 1.61\n")])
    result = run([sys.executable, "benches/attempt_summary.py", "--devices", str(path)])
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("startup device")]
    assert lines == ["startup device xmp2: 1.610 V at tt_temp_27, ramp 10e-9 s",
                     "startup device xmp1: 1.100 V at tt_temp_27, ramp 10e-9 s"]
    assert "startup_mos_v: 1.61 at tt_temp_27, missed by 0.01" in result.stdout


@pytest.mark.parametrize("text, words", [
    ("ramp 10e-9 mos xdut.xbias.xmp1 vmax nan\n", "unreadable line"),
    ("ramp 10e-9 mos xdut.xbias.xmp1 vmax 1.1 V\n", "unreadable line"),
    ("ramp 10e-9 mos xdut.xbias.xmp1\n", "unreadable line"),
    ("settle_error_pct = 0.01\n", "no lv MOS voltage"),
])
def test_garbled_device_lines_fail(tmp_path, text, words):
    with pytest.raises(attempt_summary.SummaryError, match=words):
        attempt_summary.device_worst([startup(tmp_path, "a", [("tt_temp_27", text)])])


def test_devices_without_a_startup_run_fail(tmp_path):
    path = folder(tmp_path, "a", [("noise", "slow_temp_85", "nf_max_db = 4.2\n", None)])
    result = run([sys.executable, "benches/attempt_summary.py", "--devices", str(path)])
    assert result.returncode == 2 and "no startup run" in result.stderr
    # a folder of another bench beside a startup run is passed over
    other = startup(tmp_path, "b", [("tt_temp_27", "ramp 10e-9 mos xdut.xbias.xmp1 vmax 1.1\n")])
    assert attempt_summary.device_worst([path, other]) == {"xmp1": (1.1, "tt_temp_27", "10e-9")}
