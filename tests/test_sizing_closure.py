import pytest

import ishlay.sizing.__main__ as sizing
from ishlay.sizing import plates, solve

ROWS = {"s11": -10.0, "vce": 1.5, "idd": 6.0}
CORNERS = {"tt": 2.5, "slow": 2.375, "fast": 2.625}


class Writer:
    @staticmethod
    def lna(values, array, mirror):
        return "netlist"


def seen_with(q1, sink):
    return {"xdut.xstage.xq1.xq0": [(q1, "slow", 85.0)], "xdut.xfollower.xsink.xq3": [(sink, "slow", -40.0)],
            "xdut.xbias.xqb0": [(1.4, "fast", -40.0)]}


def run_closure(monkeypatch, rounds, plates_on=True, crossing=None, bound=("cross_slow", 85.0, 2.625)):
    """The closure against rounds of (Q1's least VCE, the sink's, S11 with the plates and, where the attempt budgets
    the crossing with the margin crossing, the supply there) in place of the sizing and ngspice, with the offsets
    that each round was sized with."""
    asked = []
    state = {"round": 0, "supply": 0}

    def fake_solve(choices, rows, corners, writer, offset, s11_offset, idd_offset=0.0):
        asked.append((dict(offset), s11_offset, idd_offset))
        return {"sink_bound": bound}

    def fake_supply(netlist, corners):
        value = rounds[min(state["supply"], len(rounds) - 1)][3]
        state["supply"] += 1
        return (value, 85.0, 2.625)

    def fake_vce(netlist, corners):
        return seen_with(*rounds[min(state["round"], len(rounds) - 1)][:2])

    def fake_s11(netlist, corners):
        value = rounds[min(state["round"], len(rounds) - 1)][2]
        state["round"] += 1
        return value

    monkeypatch.setattr(solve, "solve", fake_solve)
    monkeypatch.setattr(solve, "close_bias", lambda *args: {})
    monkeypatch.setattr(sizing.params, "lna", lambda values: values)
    monkeypatch.setattr(sizing.params, "hbt_array", lambda table: None)
    monkeypatch.setattr(sizing.params, "hbt_mirror", lambda table: None)
    monkeypatch.setattr(sizing, "drawn_vce", fake_vce)
    monkeypatch.setattr(sizing, "drawn_s11", fake_s11)
    monkeypatch.setattr(sizing, "drawn_crossing_supply", fake_supply)
    margins = {"s11_db": 0.3} if crossing is None else {"s11_db": 0.3, "idd_crossing_ma": crossing}
    choices = {"q1": {"vce_least_v": 0.55}, "follower": {"sink_vce_least_v": 0.51}, "margins": margins,
               "attempt": {"plates": plates_on}}
    plan, _, _ = sizing.closure(choices, ROWS, CORNERS, Writer, {})
    return plan, asked


# VCE
def test_drawn_vce_within_its_tolerance_is_kept(monkeypatch):
    plan, asked = run_closure(monkeypatch, [(0.546, 0.506, -10.35)])
    assert len(asked) == 1 and plan["drawn_least"]["sink"][0] == 0.506


def test_drawn_vce_just_past_its_tolerance_sizes_again(monkeypatch):
    """The sink 6 mV short of 0.51 V (1 mV past the tolerance) raises the model's rule by exactly that."""
    plan, asked = run_closure(monkeypatch, [(0.60, 0.504, -10.35), (0.60, 0.512, -10.35)])
    assert len(asked) == 2
    assert asked[1][0]["sink"] == pytest.approx(0.006) and asked[1][0]["Q1"] == 0.0


# S11 WITH THE PLATES
@pytest.mark.parametrize("s11, rounds", [(-10.30, 1), (-10.39, 1), (-10.29, 2), (-10.41, 2)])
def test_s11_window_edges(monkeypatch, s11, rounds):
    """The target is -10.3 dB (the row less 0.3 dB), and S11 may land up to 0.1 dB below it."""
    _, asked = run_closure(monkeypatch, [(0.6, 0.6, s11), (0.6, 0.6, -10.35)])
    assert len(asked) == rounds
    if rounds == 2:
        # too poor moves the model's target down, too good moves it up
        assert (asked[1][1] > 0) == (s11 > -10.3)


def test_no_plates_no_s11_closure(monkeypatch):
    _, asked = run_closure(monkeypatch, [(0.6, 0.6, -5.0)], plates_on=False)
    assert len(asked) == 1


def test_closure_that_never_holds_fails(monkeypatch):
    with pytest.raises(solve.SizingError, match=f"after {sizing.MAX_ROUNDS} rounds"):
        run_closure(monkeypatch, [(0.40, 0.40, -10.35)])


# SUPPLY AT THE CROSSING
@pytest.mark.parametrize("supply, rounds", [(5.80, 1), (5.75, 1), (5.81, 2), (5.74, 2)])
def test_crossing_supply_window_edges(monkeypatch, supply, rounds):
    """The target is 5.8 mA (the row less 0.2 mA), and the drawn supply may land up to 0.05 mA below it."""
    _, asked = run_closure(monkeypatch, [(0.6, 0.6, -10.35, supply), (0.6, 0.6, -10.35, 5.78)], crossing=0.2)
    assert len(asked) == rounds
    if rounds == 2:
        # too much current takes the model's allowance down, too little lets it up
        assert (asked[1][2] > 0) == (supply > 5.8)


@pytest.mark.parametrize("supply, rounds", [(5.70, 1), (5.81, 2)])
def test_crossing_supply_where_the_fast_corner_sized_the_sink(monkeypatch, supply, rounds):
    """Where the fast corner sized the sink, the crossing may draw less than its window, never more."""
    _, asked = run_closure(monkeypatch, [(0.6, 0.6, -10.35, supply), (0.6, 0.6, -10.35, 5.70)], crossing=0.2,
                           bound=("fast", 85.0, 2.625))
    assert len(asked) == rounds


def test_no_crossing_margin_no_supply_closure(monkeypatch):
    _, asked = run_closure(monkeypatch, [(0.6, 0.6, -10.35, 9.0)])
    assert len(asked) == 1 and asked[0][2] == 0.0


def fake_deck(values):
    found = iter(values)

    def run(lines):
        value = next(found)
        return "" if value is None else f"crossing_idd {-value * 1e-3:.6e}\n"
    return run


@pytest.mark.parametrize("values", [(5.1, 5.3, 5.2, 5.0), (5.0, 5.2, 5.3, 5.1)])
def test_drawn_crossing_supply_is_the_largest_in_either_order(monkeypatch, values):
    monkeypatch.setattr(sizing.device, "run_kit_deck", fake_deck(values))
    value, temp, vdd = sizing.drawn_crossing_supply("netlist", CORNERS)
    assert value == pytest.approx(5.3)
    points = [(temp, vdd) for temp in (-40.0, 85.0) for vdd in (2.375, 2.625)]
    assert (temp, vdd) == points[values.index(5.3)]


@pytest.mark.parametrize("values", [(5.1, None, 5.2, 5.0), (5.1, -0.2, 5.2, 5.0)])
def test_drawn_crossing_supply_without_a_current_fails(monkeypatch, values):
    monkeypatch.setattr(sizing.device, "run_kit_deck", fake_deck(values))
    with pytest.raises(solve.SizingError, match="no supply current"):
        sizing.drawn_crossing_supply("netlist", CORNERS)


# LEAST AND WORST
@pytest.mark.parametrize("first, second", [(0.52, 0.49), (0.49, 0.52)])
def test_drawn_least_in_either_order(first, second):
    seen = {"xdut.xfollower.xsink.xq0": [(first, "slow", 85.0)], "xdut.xfollower.xsink.xq1": [(second, "slow", -40.0)],
            "xdut.xstage.xq1.xq0": [(0.7, "slow", 85.0)], "xdut.xfollower.xsink.xqd0": [(0.0, "tt", 27.0)]}
    least = sizing.drawn_least(seen)
    assert least["sink"][0] == 0.49 and least["Q1"][0] == 0.7


def test_drawn_least_without_a_group_fails():
    with pytest.raises(solve.SizingError, match="no HBT of sink"):
        sizing.drawn_least({"xdut.xstage.xq1.xq0": [(0.7, "slow", 85.0)]})


@pytest.mark.parametrize("values, verdict", [((-10.40, -10.01), "meets"), ((-10.01, -10.40), "meets"),
                                             ((-10.40, -9.99), "MISS"), ((-9.99, -10.40), "MISS")])
def test_plate_check_worst_and_verdict(monkeypatch, values, verdict):
    """The worst of every point is judged against the row, a hundredth of a dB either side, in either order."""
    found = iter(values)

    def fake(netlist, data, sections, temp, vdd):
        value = next(found, -12.0)
        return plates.Worst(value - 0.5, value, 6e9, 6e9)

    monkeypatch.setattr(plates, "load", lambda path: None)
    monkeypatch.setattr(plates, "s11_with_plates", fake)
    lines = sizing.plate_check("netlist", ROWS, CORNERS)
    assert lines[-1].startswith(f"sizing: S11 with the plate capacitance {max(values):.2f} dB worst")
    assert verdict in lines[-1] and (verdict != "meets" or "MISS" not in lines[-1])
