import json
import os
import re
import sys

import pytest

from ishlay.checks.common import LayoutError
from ishlay.measure import paths, straps
from ishlay.measure.paths import PathError
from tests.cases import path_cases as cases
from tests.conftest import run

SHEETS, VIAS = straps.read_itf()
CUT_UM2 = (cases.CUT / 1000) ** 2


def measured(tmp_path, shapes, layers, source, sink, pitch_nm=None, name="case.gds"):
    return paths.measure_path(cases.draw(tmp_path / name, shapes), None, layers, source, sink, pitch_nm)


def both_ways(tmp_path, shapes, layers, source, sink, pitch_nm=None):
    """The figure from source to sink and from sink to source, which must agree."""
    path = cases.draw(tmp_path / "case.gds", shapes)
    forward = paths.measure_path(path, None, layers, source, sink, pitch_nm)
    backward = paths.measure_path(path, None, layers, sink, source, pitch_nm)
    assert backward["ohm"] == pytest.approx(forward["ohm"], rel=1e-9)
    return forward


def parallel(a, b):
    return a * b / (a + b)


# PLAIN BARS
def test_bar_is_sheet_times_squares(tmp_path):
    shapes, source, sink, squares = cases.bar("Metal2", 20000, 1000)
    figure = both_ways(tmp_path, shapes, ["Metal2"], source, sink)
    assert SHEETS["Metal2"] == pytest.approx(0.088)
    assert figure["ohm"] == pytest.approx(SHEETS["Metal2"] * squares, rel=0.02)
    assert figure["pitch_nm"] == paths.PITCH_NM == 200
    assert figure["cells"] == {"Metal2": 110 * 5}
    assert figure["source"] == figure["sink"] == 5 * 5
    assert figure["nodes"] == 110 * 5 - 2 * 25 + 2
    assert figure["cuts"] == {}


def test_upright_bar_on_top_metal(tmp_path):
    shapes, source, sink = cases.upright("TopMetal1", 20000, 1000)
    figure = measured(tmp_path, shapes, ["TopMetal1"], source, sink)
    assert figure["ohm"] == pytest.approx(SHEETS["TopMetal1"] * 20, rel=0.02)


def test_bar_off_the_grid_within_a_cell(tmp_path):
    shapes, source, sink, squares = cases.bar("Metal2", 20100, 1050)
    figure = measured(tmp_path, shapes, ["Metal2"], source, sink)
    assert figure["ohm"] == pytest.approx(SHEETS["Metal2"] * squares, rel=0.01)


def test_shapes_of_placed_cells_count(tmp_path):
    _, source, sink, squares = cases.bar("Metal2", 20000, 1000)
    path = cases.draw(tmp_path / "case.gds", [("Metal2", (-1000, 0, 10000, 1000))],
                      nested=[("Metal2", (9000, 0, 21000, 1000))])
    figure = paths.measure_path(path, None, ["Metal2"], source, sink)
    assert figure["ohm"] == pytest.approx(SHEETS["Metal2"] * squares, rel=0.02)


def test_bend_adds_its_corner(tmp_path):
    shapes, source, sink = cases.bend(9000, 1000)
    squares = measured(tmp_path, shapes, ["Metal2"], source, sink)["ohm"] / SHEETS["Metal2"]
    assert squares == pytest.approx(9 + 9 + 0.56, rel=0.02)
    assert 0.5 < squares - 18 < 0.65


# DISTRIBUTED TAPS
@pytest.mark.parametrize("both_ends, fraction", [(False, 1 / 3), (True, 1 / 12)])
def test_taps_along_a_bar(tmp_path, both_ends, fraction):
    shapes, source, sink = cases.tapped(30000, 1000, 60, both_ends)
    figure = both_ways(tmp_path, shapes, ["Metal2"], source, sink)
    assert figure["ohm"] == pytest.approx(SHEETS["Metal2"] * 30 * fraction, rel=0.02)
    assert figure["sink"] == 60 and figure["source"] == (2 if both_ends else 1) * 25


def test_taps_to_taps(tmp_path):
    # each set of taps adds a third of its own stretch to the 20 um between them
    shapes = [("Metal2", (0, 0, 40000, 1000))] + cases.cuts("Via1", 20, (0, 10000), 500)
    shapes += cases.cuts("Via1", 20, (30000, 40000), 500)
    source = cases.uniform("Via1", "Metal2", (0, 0, 10000, 1000))
    sink = cases.uniform("Via1", "Metal2", (30000, 0, 40000, 1000))
    figure = both_ways(tmp_path, shapes, ["Metal2"], source, sink)
    assert figure["ohm"] == pytest.approx(SHEETS["Metal2"] * (20 + 2 * 10 / 3), rel=0.02)
    assert figure["source"] == figure["sink"] == 20


def test_tap_cuts_join_nothing(tmp_path):
    shapes, source, sink = cases.tapped(30000, 1000, 60, False)
    alone = measured(tmp_path, shapes, ["Metal2"], source, sink)
    under = measured(tmp_path, shapes + [("Metal1", (-1000, 0, 30000, 1000))], ["Metal1", "Metal2"], source, sink,
                     name="under.gds")
    assert under["ohm"] == pytest.approx(alone["ohm"], rel=1e-9)
    assert under["cuts"] == {"Via1": 0} and under["cells"]["Metal1"] == 0


# STACKED METALS
@pytest.mark.parametrize("count", [4, 1])
def test_metals_in_parallel_through_vias(tmp_path, count):
    shapes, source, sink = cases.parallel(count)
    figure = both_ways(tmp_path, shapes, ["Metal2", "Metal3"], source, sink)
    assert VIAS["Via2"] / CUT_UM2 == pytest.approx(9)
    lower = SHEETS["Metal2"] * 16
    upper = SHEETS["Metal3"] * 16.4 + 2 * VIAS["Via2"] / CUT_UM2 / count
    assert figure["ohm"] == pytest.approx(parallel(lower, upper), rel=0.01)
    assert figure["cuts"] == {"Via2": 2 * count}


def test_metal_without_vias_adds_nothing(tmp_path):
    shapes, source, sink = cases.parallel(4)
    shapes = [shape for shape in shapes if shape[0] != "Via2"]
    figure = measured(tmp_path, shapes, ["Metal2", "Metal3"], source, sink)
    assert figure["ohm"] == pytest.approx(SHEETS["Metal2"] * 16, rel=0.01)
    assert figure["cells"]["Metal3"] == 0


# SECOND METHOD
def test_plain_strap_matches_straps(tmp_path):
    shapes = [("Metal2", (0, 0, 30000, 1000))] + cases.cuts("Via1", 60, (0, 30000), 250)
    path = cases.draw(tmp_path / "case.gds", shapes, labels=[("B", "Metal2", (15000, 500))])
    strap = straps.measure(path, nets=("B",))["B"]

    # The tied first column feeds its taps with no drop, which reads about 3 pitch / length low.
    source = cases.equipotential("Metal2", (0, 0, 50, 1000))
    figure = paths.measure_path(path, None, ["Metal2"], source, cases.uniform("Via1", "Metal2", (0, 0, 30000, 1000)),
                                pitch_nm=50)
    assert figure["ohm"] == pytest.approx(strap["one_end_ohm"], rel=0.01)


def test_stacked_strap_between_the_bounds_of_straps(tmp_path):
    shapes = [("Metal2", (0, 0, 30000, 1000)), ("Metal3", (0, 0, 30000, 2000))]
    shapes += cases.cuts("Via1", 60, (0, 30000), 250) + cases.cuts("Via2", 30, (0, 30000), 750)
    path = cases.draw(tmp_path / "case.gds", shapes, labels=[("B", "Metal2", (15000, 500))])
    strap = straps.measure(path, nets=("B",))["B"]
    source = cases.equipotential(["Metal2", "Metal3"], (0, 0, 200, 2000))
    figure = paths.measure_path(path, None, ["Metal2", "Metal3"], source,
                                cases.uniform("Via1", "Metal2", (0, 0, 30000, 1000)))
    assert strap["one_end_ohm"] < figure["ohm"] < strap["one_end_ceiling_ohm"]
    assert figure["cuts"] == {"Via2": 30}


# FAILURES OF THE MEASUREMENT
BAR = cases.bar("Metal2", 20000, 1000)


@pytest.mark.parametrize("role, change, message", [
    ("source", {"kind": None}, "kind must be one of"),
    ("source", {"kind": "ohmic"}, "kind must be one of"),
    ("sink", {"within": [0, 0, 1000]}, "four numbers"),
    ("sink", {"within": [20000, 1000, 21000, 0]}, "empty or inverted"),
    ("sink", {"within": ["20000", 0, 21000, 1000]}, "four numbers"),
    ("sink", {"within": [20000, 0, True, 1000]}, "four numbers"),
    ("sink", {"within": []}, "within must be a box"),
    ("source", {"layer": "Metal9"}, "unknown layer 'Metal9'"),
    ("source", {"layer": "Metal3"}, "not one of the path's layers"),
    ("source", {"layer": 2}, "layer must name a metal"),
    ("source", {"layer": ["Metal2", "Metal2"]}, "names a metal twice"),
    ("source", {"layer": []}, "layer must name a metal"),
    ("source", {"layer": [["Metal2"]]}, "layer must name a metal"),
    ("sink", {"kind": "uniform", "cuts": ["Via1"]}, "cuts must name a via"),
    ("sink", {"kind": "uniform", "cuts": "Via1", "layer": ["Metal2"]}, "layer must name a metal"),
    ("sink", {"within": [20000, 0, 1e12, 1000]}, "four numbers"),
    ("sink", {"within": [20000, 0, float("nan"), 1000]}, "four numbers"),
    ("sink", {"extra": 1}, "extra missing or extra"),
    ("sink", {"kind": "uniform"}, "cuts missing or extra"),
    ("sink", {"kind": "uniform", "cuts": "Via7"}, "cuts must name a via"),
    ("sink", {"kind": "uniform", "cuts": "Via2"}, "no Via2 cut lies wholly inside"),
    ("sink", {"kind": "uniform", "cuts": "Via3"}, "Via3 cuts do not land on Metal2"),
    ("sink", {"within": [50000, 0, 51000, 1000]}, "no Metal2 drawn inside"),
    ("sink", {"within": [-1000, 0, 0, 1000]}, "the source and sink share cells"),
    ("sink", {"within": [0, 0, 200, 1000]}, "the source and sink touch"),
    ("sink", {"within": [19990, 0, 20010, 1000]}, "no cell centre of the net"),
])
def test_garbled_or_empty_terminal_fails(tmp_path, role, change, message):
    shapes, source, sink, _ = BAR
    ends = {"source": dict(source), "sink": dict(sink)}
    ends[role].update((key, value) for key, value in change.items() if value is not None)
    for key in [key for key, value in change.items() if value is None]:
        del ends[role][key]
    with pytest.raises(PathError, match=re.escape(message)):
        measured(tmp_path, shapes, ["Metal2"], ends["source"], ends["sink"])


@pytest.mark.parametrize("layers, message", [
    ("Metal2", "layers must be a list"), ([], "layers must be a list"), (["Metal9"], "unknown layer Metal9"),
    (["Metal2", "Metal4"], "consecutive"), (["Metal2", "Metal2"], "consecutive")])
def test_garbled_layers_fail(tmp_path, layers, message):
    shapes, source, sink, _ = BAR
    with pytest.raises(PathError, match=message):
        measured(tmp_path, shapes, layers, source, sink)


def test_gap_leaves_the_sink_unreached(tmp_path):
    _, source, sink, _ = BAR
    shapes = [("Metal2", (-1000, 0, 9900, 1000)), ("Metal2", (10100, 0, 21000, 1000))]
    with pytest.raises(PathError, match="sink not reached"):
        measured(tmp_path, shapes, ["Metal2"], source, sink)


def test_tap_off_the_net_fails(tmp_path):
    shapes, source, sink = cases.tapped(30000, 1000, 60, False)
    shapes += cases.cuts("Via1", 1, (0, 1000), 3000) + [("Metal2", (0, 2500, 1000, 3500))]
    with pytest.raises(PathError, match="1 of the 61 Via1 cuts"):
        measured(tmp_path, shapes, ["Metal2"], source, dict(sink, within=[0, 0, 30000, 4000]))


def test_vias_to_unlisted_metal_join_nothing(tmp_path):
    shapes, source, sink = cases.parallel(4)
    shapes = [shape for shape in shapes if shape[0] != "Metal2"] + [("Metal2", (0, 0, 9000, 1000)),
                                                                     ("Metal2", (11000, 0, 20000, 1000))]
    with pytest.raises(PathError, match="sink not reached"):
        measured(tmp_path, shapes, ["Metal2"], source, sink)
    assert measured(tmp_path, shapes, ["Metal2", "Metal3"], source, sink, name="joined.gds")["ohm"] > 0


@pytest.mark.parametrize("pitch, message", [(1, "over the limit"), (0.5, "not a whole number"), (0, "positive")])
def test_bad_pitch_fails(tmp_path, pitch, message):
    shapes, source, sink, _ = BAR
    with pytest.raises(PathError, match=message):
        measured(tmp_path, shapes, ["Metal2"], source, sink, pitch_nm=pitch)


@pytest.mark.parametrize("limit, fails", [(780, False), (779, True)])
def test_node_limit_just_past(tmp_path, monkeypatch, limit, fails):
    # The bar covers 550 cells, and the estimate made before the grid adds its perimeter of 230 cells.
    shapes, source, sink, _ = BAR
    monkeypatch.setattr(paths, "NODE_LIMIT", limit)
    if fails:
        with pytest.raises(PathError, match="over the limit of 779"):
            measured(tmp_path, shapes, ["Metal2"], source, sink)
    else:
        assert measured(tmp_path, shapes, ["Metal2"], source, sink)["cells"] == {"Metal2": 550}


def test_missing_layout_fails(tmp_path):
    _, source, sink, _ = BAR
    with pytest.raises(LayoutError, match="no such layout"):
        paths.measure_path(tmp_path / "none.gds", None, ["Metal2"], source, sink)


# COMMAND LINE
def two_bars(tmp_path, groups):
    """Bars a (0.9944 ohm) and b (1.0032 ohm) of Metal2, 2 um wide, side by side, and a report of groups."""
    shapes, reported = [], {}
    for name, length, y in (("a", 22600, 0), ("b", 22800, 10000)):
        drawn, source, sink, _ = cases.bar("Metal2", length, 2000, y)
        shapes += drawn
        reported[name] = cases.path(["Metal2"], source, sink)
    gds = cases.draw(tmp_path / "bars.gds", shapes)
    return gds, cases.report(tmp_path / "report.json", reported, groups)


def command(capsys, gds, report, *options):
    code = paths.main([str(gds), "--report", str(report)] + list(options))
    return code, capsys.readouterr().out.splitlines()


def figure_of(lines, name):
    found = [re.match(rf"paths: {name} (\S+) ohm", line) for line in lines]
    found = [match for match in found if match]
    assert len(found) == 1, lines
    return float(found[0][1])


@pytest.mark.parametrize("groups, code", [({"a": ["a"]}, 0), ({"b": ["b"]}, 1)])
def test_limit_just_below_and_above(tmp_path, capsys, groups, code):
    gds, report = two_bars(tmp_path, groups)
    result, lines = command(capsys, gds, report, "--limit", "1")
    assert result == code, lines
    assert lines[-1].startswith("paths: FAIL" if code else "paths: PASS")
    name = next(iter(groups))
    assert figure_of(lines, name) == pytest.approx(SHEETS["Metal2"] * (22600 if code == 0 else 22800) / 2000,
                                                   rel=1e-3)


@pytest.mark.parametrize("groups", [{"low": ["a"], "high": ["b"]}, {"high": ["b"], "low": ["a"]}])
def test_failing_group_is_named_in_either_order(tmp_path, capsys, groups):
    gds, report = two_bars(tmp_path, groups)
    code, lines = command(capsys, gds, report, "--limit", "1")
    assert code == 1 and lines[-1].endswith(": high at or above 1 ohm"), lines
    assert figure_of(lines, "high") > 1 > figure_of(lines, "low")


def test_every_group_at_or_above_is_named(tmp_path, capsys):
    gds, report = two_bars(tmp_path, {"low": ["a"], "high": ["b"]})
    code, lines = command(capsys, gds, report, "--limit", "0.99")
    assert code == 1 and lines[-1].endswith(": low, high at or above 0.99 ohm"), lines


def test_group_adds_its_paths_in_series(tmp_path, capsys):
    gds, report = two_bars(tmp_path, {"both": ["a", "b"]})
    code, lines = command(capsys, gds, report)
    assert code == 0, lines
    hand = SHEETS["Metal2"] * (22600 + 22800) / 2000
    assert figure_of(lines, "both") == pytest.approx(hand, rel=1e-3)
    assert figure_of(lines, "path a") + figure_of(lines, "path b") == pytest.approx(hand, rel=1e-3)
    assert re.search(r"^paths: both 1\.998 ohm \(a 0\.9944 \+ b 1\.003\)$", "\n".join(lines), re.M), lines


def test_module_runs_from_the_command_line(tmp_path):
    gds, report = two_bars(tmp_path, {"low": ["a"], "high": ["b"]})
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    result = run([sys.executable, "-m", "ishlay.measure.paths", str(gds), "--report", str(report), "--limit", "1"],
                 env=environment)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "paths: path a 0.9944 ohm" in result.stdout and "FAIL" in result.stdout.splitlines()[-1]


@pytest.mark.parametrize("change, message", [
    (lambda report: None, "not readable as a report"),
    (lambda report: "{paths", "not readable as a report"),
    (lambda report: [], "an object with paths and groups"),
    (lambda report: {"groups": report["groups"]}, "no paths"),
    (lambda report: {"paths": report["paths"]}, "no groups"),
    (lambda report: dict(report, groups={"low": ["a", "c"]}), "unknown path c"),
    (lambda report: dict(report, groups={"low": []}), "must be a list of path names"),
    (lambda report: dict(report, groups={"low": ["a", "a"]}), "names a path twice"),
    (lambda report: dict(report, paths=dict(report["paths"], a={"layers": ["Metal2"]})), "must hold exactly"),
    (lambda report: dict(report, paths=dict(report["paths"], a=dict(report["paths"]["a"], about=3))),
     "about of path a"),
    (lambda report: dict(report, paths=dict(report["paths"], b=dict(report["paths"]["b"], layers=["Metal7"]))),
     "path b: unknown layer Metal7"),
    (lambda report: dict(report, paths=dict(report["paths"], b=dict(report["paths"]["b"], sink={"kind": "x"}))),
     "path b: sink: kind must be one of"),
    (lambda report: dict(report, paths=dict(report["paths"], b=dict(report["paths"]["b"],
                                                                       sink=report["paths"]["a"]["sink"]))),
     "path b: sink not reached"),
])
def test_garbled_report_fails(tmp_path, capsys, change, message):
    gds, report = two_bars(tmp_path, {"low": ["a"], "high": ["b"]})
    changed = change(json.loads(report.read_text()))
    if changed is None:
        report.unlink()
    else:
        report.write_text(changed if isinstance(changed, str) else json.dumps(changed))
    code, lines = command(capsys, gds, report, "--limit", "1")
    assert code == 2 and lines[-1].startswith("paths: ERROR") and message in lines[-1], lines


def test_missing_layout_exits_two(tmp_path, capsys):
    _, report = two_bars(tmp_path, {"low": ["a"]})
    code, lines = command(capsys, tmp_path / "none.gds", report)
    assert code == 2 and "no such layout" in lines[-1]


@pytest.mark.parametrize("options", [["--limit", "0"], ["--limit", "nan"], ["--pitch", "-1"]])
def test_bad_options_exit_two(tmp_path, capsys, options):
    gds, report = two_bars(tmp_path, {"low": ["a"]})
    with pytest.raises(SystemExit) as stop:
        paths.main([str(gds), "--report", str(report)] + options)
    assert stop.value.code == 2 and "must be a positive number" in capsys.readouterr().err
