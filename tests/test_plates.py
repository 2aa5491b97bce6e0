import math

import pytest

from ishlay.sizing import plates, solve
from tests.conftest import ROOT

CASE = ROOT / "tests" / "cases" / "cmim_extracted_case.spice"
HAND = plates.Plates(bottom_ff_per_unit=4.0, top_ff_per_unit=0.8, coupling_ff_per_unit=1.5, unit_w_um=20.0,
                     unit_l_um=20.0, units=2)

ARRAY_A = """XCA0 a RFIN cap_cmim w=20u l=20u
XCA1 a RFIN cap_cmim w=20u l=20u
"""
ARRAY_B = """XCB0 b A cap_cmim w=15u l=15u
XCB1 b A cap_cmim w=15u l=15u
XCB2 b a cap_cmim w=15u
+ l=15u
XCV0 VDD VSS cap_cmim w=20u l=20u
"""


def lna(body):
    return f"* own lna\n.subckt lna RFIN RFOUT VDD VSS\nXR a VSS VSS rppd w=1u l=2u b=0\n{body}.ends lna\n"


# EXTRACTED ARRAY
def test_case_reads_to_hand_sums():
    # bottom 3 + 5 fF, top 1 + 0.6 fF, coupling 2 + 1 fF over 2 units; the top-to-top 4 fF loads nothing
    found = plates.read_extracted(CASE)
    assert found.units == 2 and (found.unit_w_um, found.unit_l_um) == pytest.approx((20.0, 20.0))
    assert found.bottom_ff_per_unit == pytest.approx(4.0)
    assert found.top_ff_per_unit == pytest.approx(0.8)
    assert found.coupling_ff_per_unit == pytest.approx(1.5)


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 BOT VSS 5e-15", "Cw1 BOT VSS", "not a capacitor line"),
    ("Cw1 BOT VSS 5e-15", "Cw1 BOT VSS five", "not a number"),
    ("Cw1 BOT VSS 5e-15", "Cw1 BOT VSUBS 5e-15", "neither a TOP, a BOT piece nor VSS"),
    ("Cw1 BOT VSS 5e-15", "Cw1 BOT VSS -5e-15", "must be positive"),
    ("X1 TOP__label0xt1 BOT__label1xt1 cap_cmim l=20u w=20u", "X1 TOP__label0xt1 BOT__label1xt1 cap_cmim l=21u w=20u",
     "unequal size"),
    ("X1 TOP__label0xt1 BOT__label1xt1", "X1 BOT__label1xt1 TOP__label0xt1", "from a TOP piece to a BOT piece"),
    ("X1 TOP__label0xt1 BOT__label1xt1 cap_cmim", "X1 TOP__label0xt1 BOT__label1xt1 cap_rfcmim", "only cap_cmim"),
    ("Cw2 TOP__label0xt0 VSS 1e-15\nCw3 VSS TOP 0.6f\n", "", "no capacitance from a TOP piece to VSS"),
    ("Cw0 BOT__label1xt0 VSS 3e-15\nCw1 BOT VSS 5e-15\n", "", "no capacitance from a BOT piece to VSS"),
    (".ends cmim_array", "L0 TOP BOT 1n\n.ends cmim_array", "unknown kind"),
])
def test_garbled_case_fails(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "cmim_array.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(plates.PlatesError, match=message):
        plates.read_extracted(path)


def test_no_units_fails(tmp_path):
    path = tmp_path / "cmim_array.spice"
    path.write_text("".join(line for line in CASE.read_text().splitlines(True) if not line.startswith("X")))
    with pytest.raises(plates.PlatesError, match="no cap_cmim line"):
        plates.read_extracted(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plates.PlatesError, match="no extracted netlist"):
        plates.read_extracted(tmp_path / "none.spice")


# DATA FILE
def test_data_file_round_trip(tmp_path):
    out = tmp_path / "plates.toml"
    assert plates.main(["--extracted", str(CASE), "--out", str(out)]) == 0
    assert out.read_text().splitlines()[0] == plates.HEADER
    assert plates.load(out) == pytest.approx(HAND)


def test_committed_data_loads():
    found = plates.load()
    assert found.units == 9 and found.bottom_ff_per_unit > found.top_ff_per_unit > 0


@pytest.mark.parametrize("old, new, message", [
    ("top_ff_per_unit = 0.8000\n", "", "top_ff_per_unit is missing"),
    ("units = 2", "units = 2.5", "not a whole number"),
    ("unit_w_um = 20.0000", "unit_w_um = 0", "out of range"),
    ("coupling_ff_per_unit = 1.5000", "coupling_ff_per_unit = -0.1", "out of range"),
    ("bottom_ff_per_unit = 4.0000", 'bottom_ff_per_unit = "4"', "not a number"),
])
def test_bad_data_file_fails(tmp_path, old, new, message):
    path = tmp_path / "plates.toml"
    text = plates.write_toml(HAND, CASE, path)
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(plates.PlatesError, match=message):
        plates.load(path)


def test_zero_coupling_loads(tmp_path):
    path = tmp_path / "plates.toml"
    plates.write_toml(HAND._replace(coupling_ff_per_unit=0.0), CASE, path)
    assert plates.load(path).coupling_ff_per_unit == 0


# SHUNTS
@pytest.mark.parametrize("body", [ARRAY_A + ARRAY_B, ARRAY_B + ARRAY_A])
def test_shunts_sum_by_node(body):
    # a: 2 top plates of CA and 3 bottom plates of CB, 2 x 0.8 + 3 x 4; RFIN: 2 bottom plates; b: 3 top plates;
    # VDD: 1 top plate; the bottom plate on VSS is left out. A and a are one node, named as first written.
    found = plates.shunts(lna(body), HAND)
    assert {node.lower(): ff for node, ff in found.items()} == pytest.approx({"a": 13.6, "rfin": 8.0, "b": 2.4,
                                                                             "vdd": 0.8})
    assert len(found) == 4


def test_plate_lines_put_pins_outside():
    found = plates.shunts(lna(ARRAY_A + ARRAY_B), HAND)
    lines = plates.plate_lines(found, plates.lna_pins(lna(ARRAY_A)))
    assert sorted(lines) == ["CPLATE_RFIN rfin 0 8f", "CPLATE_VDD vdd 0 0.8f", "CPLATE_a xdut.a 0 13.6f",
                             "CPLATE_b xdut.b 0 2.4f"]


HIERARCHY = """.subckt arr TOP BOT VSS
XC0 TOP BOT cap_cmim w=20u l=20u
XC1 TOP mid cap_cmim w=20u l=20u
RX mid BOT 1
.ends arr
.subckt lna RFIN RFOUT VDD VSS
XA a RFIN VSS arr
XB RFOUT a VSS arr
.ends lna
"""


def test_shunts_follow_the_hierarchy():
    # XA: tops on a, bottoms on RFIN and xa.mid; XB: tops on RFOUT, bottoms on a and xb.mid
    found = plates.shunts(HIERARCHY, HAND)
    assert found == pytest.approx({"a": 5.6, "RFIN": 4.0, "xa.mid": 4.0, "RFOUT": 1.6, "xb.mid": 4.0})
    lines = plates.plate_lines(found, plates.lna_pins(HIERARCHY))
    assert "CPLATE_xa_mid xdut.xa.mid 0 4f" in lines and "CPLATE_RFOUT rfout 0 1.6f" in lines


@pytest.mark.parametrize("text, message", [
    (HIERARCHY.replace("XB RFOUT a VSS arr", "XB RFOUT a arr"), "joins 2 nets to the 3 ports"),
    (HIERARCHY.replace("RX mid BOT 1", "XS mid BOT VSS arr"), "places itself"),
    (lna(ARRAY_A.replace("w=20u l=20u", "w=20.01u l=20u", 1)), "larger than the extracted unit"),
    (lna(ARRAY_A.replace("w=20u ", "", 1)), "without w and l"),
    (lna(ARRAY_A) + ".subckt other A B\nXC A B cap_cmim w=10u l=10u\n.ends other\n", "which lna does not place"),
    (lna(ARRAY_A) + "XC A B cap_cmim w=10u l=10u\n", "outside .subckt lna"),
    (lna(ARRAY_A).replace(".subckt lna", ".subckt amp"), "no .subckt lna"),
    (lna(ARRAY_A).replace(".ends lna", ""), "has no .ends"),
])
def test_unplaceable_netlist_fails(text, message):
    with pytest.raises(plates.PlatesError, match=message):
        plates.shunts(text, HAND)


# S11 WITH THE PLATES
STANDIN = """* stand-in lna: 100 ohm at the input, three cap_cmim units whose plates all sit on RFIN or next to it
.subckt lna RFIN RFOUT VDD VSS
RIN RFIN VSS 100
ROUT RFOUT VSS 50
RA RFIN n1 1m
RB RFIN n2 1m
RC RFIN n3 1m
XC0 n1 n2 cap_cmim w=20u l=20u
XC1 n3 RFIN cap_cmim w=20u l=20u
.ends lna
"""


def test_s11_with_a_known_shunt(tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text(STANDIN)
    big = HAND._replace(bottom_ff_per_unit=150.0, top_ff_per_unit=50.0)
    found = plates.s11_with_plates(path, big, solve.SECTIONS["tt"], 27.0, 2.5)
    # n1 50 fF, n2 150 fF, n3 50 fF and RFIN 150 fF, 400 fF across the 100 ohm at 6 GHz
    shunt = 1 / (1j * 2 * math.pi * 6e9 * 400e-15)
    z = 100 * shunt / (100 + shunt)
    assert found.with_db == pytest.approx(20 * math.log10(abs(z - 50) / abs(z + 50)), abs=0.1)
    assert found.with_hz == pytest.approx(6e9)
    assert found.without_db == pytest.approx(20 * math.log10(1 / 3), abs=0.01)


def test_s11_fails_without_ngspice(tmp_path):
    path = tmp_path / "lna.spice"
    path.write_text(STANDIN)
    with pytest.raises(plates.PlatesError, match="did not run"):
        plates.s11_with_plates(path, HAND, solve.SECTIONS["tt"], 27.0, 2.5, ngspice=str(tmp_path / "none"))


def test_s11_fails_on_a_singular_matrix(tmp_path):
    """Two voltage sources of different values on one node leave no operating point."""
    path = tmp_path / "lna.spice"
    path.write_text(STANDIN.replace("RC RFIN n3 1m", "RC RFIN n3 1m\nVA n3 VSS 1\nVB n3 VSS 2"))
    with pytest.raises(plates.PlatesError, match="ngspice failed"):
        plates.s11_with_plates(path, HAND, solve.SECTIONS["tt"], 27.0, 2.5)


def test_s11_with_a_node_held_by_a_capacitor_alone(tmp_path):
    """The deck's 1e12 ohm from every node to ground gives a node that a capacitor alone holds an operating
    point, as signoff's runs do; without it ngspice stopped on a singular matrix."""
    path = tmp_path / "lna.spice"
    path.write_text(STANDIN.replace("RC RFIN n3 1m", "CC RFIN n3 1p"))
    found = plates.s11_with_plates(path, HAND, solve.SECTIONS["tt"], 27.0, 2.5)
    assert math.isfinite(found.with_db)


@pytest.mark.parametrize("rows, message", [
    ("", "on 0 points"),
    ("1e9 0.1 0.0\n6e9 0.2 0.0\n", "on 2 points"),
    ("1e9 0.1 0.0\n3.5e9 0.1 zero\n6e9 0.2 0.0\n", "no S11"),
    ("1e9 0.1 0.0\n3.5e9 nan 0.0\n6e9 0.2 0.0\n", "not finite"),
])
def test_missing_s11_fails(tmp_path, rows, message):
    path = tmp_path / "s11.txt"
    path.write_text(rows)
    with pytest.raises(plates.PlatesError, match=message):
        plates.worst_s11(path, 3)


def test_worst_s11_takes_the_largest_in_both_orders(tmp_path):
    path = tmp_path / "s11.txt"
    for rows, where in (("1e9 0.1 0.0\n3.5e9 0.0 -0.5\n6e9 0.2 0.0\n", 3.5e9),
                        ("1e9 0.0 -0.5\n3.5e9 0.1 0.0\n6e9 0.2 0.0\n", 1e9)):
        path.write_text(rows)
        assert plates.worst_s11(path, 3) == pytest.approx((20 * math.log10(0.5), where))


# COMMITTED DATA AGAINST AN EXTRACTION
def test_check_holds_a_data_file_to_its_extraction(tmp_path):
    out = tmp_path / "plates.toml"
    assert plates.main(["--extracted", str(CASE), "--out", str(out)]) == 0
    assert plates.main(["--extracted", str(CASE), "--out", str(out), "--check"]) == 0
    out.write_text(out.read_text().replace("bottom_ff_per_unit = ", "bottom_ff_per_unit = 1"))
    assert plates.main(["--extracted", str(CASE), "--out", str(out), "--check"]) == 1
    with pytest.raises(SystemExit, match="not readable"):
        plates.main(["--extracted", str(CASE), "--out", str(tmp_path / "none.toml"), "--check"])
