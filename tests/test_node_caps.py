import pytest

from benches import node_caps
from tests.cases import node_caps_cases as cases


def figures(folder, capsys):
    assert node_caps.main(["--netlists", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {line.split()[1]: float(line.split()[2]) for line in lines}


def test_sums_every_piece_and_leaves_out_a_nets_own_pieces(tmp_path, capsys):
    # by hand: collector 4.0 + 1.5 to VSS and 2.0 to e1 in lna_q1, 1.0 + 0.5 in lna_follower; the 9 fF between two
    # pieces of C1 count nothing
    found = figures(cases.write(tmp_path), capsys)
    assert found["collector"] == pytest.approx(4.0 + 1.5 + 2.0 + 1.0 + 0.5, abs=0.05)


def test_the_input_node_leaves_out_the_capacitance_between_its_own_plates(tmp_path, capsys):
    # 95 + 25 fF of Cin's plates, not their 44 fF to each other, and lna_q1's 20 + 5 fF on X1
    found = figures(cases.write(tmp_path), capsys)
    assert found["input"] == pytest.approx(95 + 25 + 20 + 5, abs=0.05)


def test_net_caps_splits_vss_from_other_nets(tmp_path):
    folder = cases.write(tmp_path)
    assert node_caps.net_caps(folder / "lna_q1.spice", "C1") == pytest.approx((5.5, 2.0))
    assert node_caps.net_caps(folder / "lna_cin.spice", "TOP") == pytest.approx((25.0, 44.0))
    assert node_caps.net_caps(folder / "lna_cin.spice", "TOP", ["BOT"]) == pytest.approx((25.0, 0.0))


def test_model_column_is_the_plate_capacitance_of_the_committed_netlist(capsys):
    model = node_caps.model_plates()
    assert model["RFIN"] > 0 and model["x1"] > 0


@pytest.mark.parametrize("change, message", [
    ({"lna_follower": None}, "no extracted netlist"),
    ({"lna_q1": cases.Q1.replace(".subckt lna_q1 BASE X1 C1 VDD VSS", ".subckt lna_q1 BASE X1 VDD VSS")},
     "C1 is not a port"),
    ({"lna_follower": cases.FOLLOWER.replace("Cw0 C1 VSS 1.0e-15\n", "").replace("Cw1 C1__label1xn0", "Cw1 n9")},
     "no capacitance on C1"),
    ({"lna_q1": cases.Q1.replace("Cw1 C1 VSS 1.5f", "Cw1 C1 VSS")}, "not a capacitor line"),
    ({"lna_q1": cases.Q1.replace("Cw1 C1 VSS 1.5f", "Cw1 C1 VSS -1.5f")}, "must be positive"),
    ({"lna_q1": cases.Q1.replace("Cw1 C1 VSS 1.5f", "Cw1 C1 VSS many")}, ""),
    ({"lna_cin": cases.CIN + cases.CIN}, "expected one .subckt"),
], ids=["missing", "no_port", "no_capacitance", "short_line", "negative", "garbled_value", "two_subckts"])
def test_bad_netlists_stop_the_report(tmp_path, capsys, change, message):
    folder = cases.write(tmp_path, **change)
    assert node_caps.main(["--netlists", str(folder)]) == 2
    out = capsys.readouterr().out
    assert out.startswith("node_caps: ERROR") and message in out
