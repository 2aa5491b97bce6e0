import math
import os
import re
import sys

import pytest

from ishlay import params, rppd
from ishlay.sizing import device, model, solve
from tests.conftest import ROOT, run

POINT_HZ = 3.5e9
LIBS = ("mos_tt", "res_typ", "cap_typ", "hbt_typ")


# MODEL AGAINST THE SCHEMATIC
def schematic_point(tmp_path, temp=27.0):
    """S21 in dB and NF in dB of the committed LNA netlist at POINT_HZ, tt, from ngspice with the kit's models."""
    netlist = ROOT / "cells" / "lna.spice"
    head = device.kit_header(LIBS, temp) + [f".include {netlist}", "vdd vdd 0 2.5", "xdut rfin rfout vdd 0 lna"]
    sp = head + ["vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50", ".control",
                 "set num_threads=1", f"sp lin 1 {POINT_HZ:g} {POINT_HZ:g}", "let s21 = db(s_2_1)",
                 "echo s21_db = $&s21", ".endc", ".end", ""]
    noise = head + ["vsrc src 0 dc 0 ac 1", f"rsrc src rfin 50 dtemp={16.85 - temp:g}", "rload rfout 0 50 noisy=0",
                    ".control", "set num_threads=1", f"noise v(rfout) vsrc lin 1 {POINT_HZ:g} {POINT_HZ:g} 1",
                    "setplot noise1", "let nf = 10 * log10(onoise_spectrum ^ 2 / onoise_rsrc ^ 2)",
                    "echo nf_db = $&nf", ".endc", ".end", ""]
    text = device.run_kit_deck(sp) + device.run_kit_deck(noise)
    found = dict(re.findall(r"^(s21_db|nf_db) = (\S+)$", text, re.M))
    assert set(found) == {"s21_db", "nf_db"}, text[-2000:]
    return float(found["s21_db"]), float(found["nf_db"])


def model_point(temp=27.0):
    values = params.lna(params.load(params.LNA_PARAMS))
    plan = solve.plan_from(values)
    data = solve.devices(plan, "tt", temp, 2.5)
    terms = solve.model_values(plan)
    s21 = 20 * math.log10(abs(model.s_parameters(terms, data, POINT_HZ)[1]))
    return s21, model.noise_figure(terms, data, POINT_HZ, temp)


def test_model_holds_the_schematic_within_0_3_db(tmp_path):
    s21, nf = schematic_point(tmp_path)
    s21_model, nf_model = model_point()
    # the committed point read S21 16.13 dB and NF 3.65 dB in ngspice against the model's 16.18 and 3.47
    assert abs(s21_model - s21) < 0.3, (s21_model, s21)
    assert abs(nf_model - nf) < 0.3, (nf_model, nf)


def test_noise_terms_add_up_to_the_noise_figure():
    values = params.lna(params.load(params.LNA_PARAMS))
    plan = solve.plan_from(values)
    data = solve.devices(plan, "tt", 27.0, 2.5)
    terms = model.noise_terms(solve.model_values(plan), data, POINT_HZ, 27.0)
    assert set(terms) == {"q1_collector", "q1_resistance", "q1_base_current", "rdeg", "re", "rl", "follower",
                          "follower_input"}
    assert all(value > 0 for value in terms.values())
    total = 10 * math.log10(1 + sum(terms.values()))
    assert total == pytest.approx(model.noise_figure(solve.model_values(plan), data, POINT_HZ, 27.0))
    # Rdeg in series with the source: Rdeg / Rs at the circuit's temperature over 290 K, over 1 + (w Rdeg Cdeg)^2
    rdeg, cdeg = values["q1"]["rdeg_ohm"], values["q1"]["cdeg_pf"] * 1e-12
    bypass = 1 + (2 * math.pi * POINT_HZ * rdeg * cdeg) ** 2
    assert terms["rdeg"] == pytest.approx(rdeg / 50 * 300.15 / 290 / bypass, rel=1e-3)


# HAND VALUES
def test_rppd_length_by_hand():
    # (620 - 2 x 35 / 2) x (2 + 0.006) / 260 = 4.5135 um, on the 5 nm grid
    assert rppd.length_um(620, 2.0) == pytest.approx(4.515)
    assert rppd.sheet() == 260.0 and rppd.sheet("res_bcs") == 234.0 and rppd.sheet("res_wcs") == 286.0
    assert rppd.contact_ohm_um() == pytest.approx(35.0)


def test_rsil_length_by_hand():
    # (1250 - 2 x 4.5 / 2) x (2 + 0.01) / 7 = 357.636 um, on the 5 nm grid
    assert rppd.rsil_length_um(1250, 2.0) == pytest.approx(357.635)
    assert rppd.rsil_sheet() == 7.0 and rppd.rsil_sheet("res_bcs") == 6.02 and rppd.rsil_sheet("res_wcs") == 7.98
    with pytest.raises(rppd.RppdError, match="rsil"):
        rppd.rsil_length_um(1.0, 10.0)


def resistance_ratio(rppd_body, rppd_contacts, rsil_ohm, dt):
    """RP at 27 + dt C over RP at 27 C from the kit's tc1 and tc2: rppd body 170e-6 and 0.4e-6, its contacts
    -950e-6, rsil 3100e-6 and 0.3e-6 with its contacts alike."""
    hot = (rppd_body * (1 + 170e-6 * dt + 0.4e-6 * dt ** 2) + rppd_contacts * (1 - 950e-6 * dt)
           + rsil_ohm * (1 + 3100e-6 * dt + 0.3e-6 * dt ** 2))
    return hot / (rppd_body + rppd_contacts + rsil_ohm)


@pytest.mark.parametrize("rp_ohm, rsil_ohm", [(2500.0, 0.0), (250.0, 2250.0)])
def test_core_law_against_ptat_over_its_resistor(rp_ohm, rsil_ohm):
    """The core's current over temperature is VT ln 12 over RP: T / 300.15 K over RP's own ratio by hand. The drawn
    core reads about 0.9 % above that at 85 C and below it at -40 C (its mirrors' drain voltages differ); a rsil
    RP taken for rppd, or rppd's law for rsil's, misses by 13 % or more."""
    sys.path.insert(0, str(ROOT / "cells"))
    import write_netlists

    core = {**params.lna(params.load(params.LNA_PARAMS))["core"], "rp_ohm": rp_ohm, "rp_rsil_ohm": rsil_ohm}
    currents = solve.core_currents(core, write_netlists, {"tt": 2.5})
    contacts = 2 * rppd.contact_ohm_um() / 2  # both ends of a 2 um wide rppd
    for temp in (-40.0, 85.0):
        hand = (temp + 273.15) / 300.15 / resistance_ratio(rp_ohm - contacts, contacts, rsil_ohm, temp - 27.0)
        assert currents["tt", temp] / currents["tt", 27.0] == pytest.approx(hand, rel=0.015)


def test_rppd_too_short_fails():
    with pytest.raises(rppd.RppdError, match="below the kit's 0.5 um"):
        rppd.length_um(12, 10.0)


def test_model_card_by_hand():
    card = device.card(10)
    assert card["cbco"] == pytest.approx(2.36e-15 * 2.5)
    assert card["rbx"] == pytest.approx(6.93 * 0.4 ** 0.95)
    assert card["re"] == pytest.approx(7.13 * 0.4)


def test_common_base_y_gives_the_emitter_impedance():
    # one device of 10 emitters at 0.7 mA: 1 / y11 close to nf VT / Ic plus the card's emitter resistance, 40.5 ohm;
    # high injection (ikf) and self-heating lower gm by some 2 %, so ngspice reads 41.8 ohm
    y11 = device.common_base_y(10, 1, 0.7e-3, 0.8, [1e9], vb=1.6)[0][0][0]
    expected = 1.018 * 0.025865 / 0.7e-3 + 2.852
    assert abs(1 / y11) == pytest.approx(expected, rel=0.05)
    assert abs(1 / y11) > expected


def test_common_base_y_where_the_solver_needs_a_start():
    """At this point of an attempt's S21 search (slow corner, 85 C) ngspice found no operating point until the
    emitter was given a start one VBE below the base; the emitter impedance is then near VT / Ic again."""
    y = device.common_base_y(10, 2, 1.3659e-3, 0.8861, [1e9], vb=1.818, corner="slow", temp=85.0)
    vt = 0.025865 * (85 + 273.15) / 300.15
    assert abs(1 / y[0][0][0]) == pytest.approx(vt / 1.3659e-3, rel=0.25)


# INPUTS
def test_unknown_corner_fails():
    with pytest.raises(device.DeviceError, match="no corner"):
        device.npn(1, 1e-3, 1.0, corner="typical")


@pytest.mark.parametrize("row", ["idd", "nf", "s11"])
def test_limits_without_a_row_fail(tmp_path, row):
    text = (ROOT / "signoff" / "lna.limits.toml").read_text()
    text = text.replace(f'name = "{row}"', 'name = "gone"', 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(solve.SizingError, match=f"the row {row}"):
        solve.limits(path)


def test_garbled_attempt_fails(tmp_path):
    path = tmp_path / "attempt.toml"
    path.write_text("[q1\nre_ohm = 620\n")
    with pytest.raises(solve.SizingError, match="not readable"):
        solve.attempt(path)


def changed_attempt(tmp_path, name, old, new):
    """A copy of sizing/NAME.toml with its first old text replaced by new."""
    text = (ROOT / "sizing" / f"{name}.toml").read_text()
    assert old in text
    path = tmp_path / "attempt.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_attempt_without_a_choice_fails(tmp_path):
    with pytest.raises(solve.SizingError, match="rdeg_ohm"):
        solve.attempt(changed_attempt(tmp_path, "ptat_reference", "rdeg_ohm = 14.0\n", ""))


@pytest.mark.parametrize("section, name, value", [
    ("q1", "re_ohm", -620.0), ("q1", "re_ohm", 0), ("q1", "rl_ohm", True), ("q1", "cin_pf", "20"),
    ("follower", "nx", 4.0), ("follower", "nx", 11), ("q1", "replica", 0), ("core", "i_ua", float("nan")),
])
def test_bad_lna_parameter_fails(section, name, value):
    table = params.load(params.LNA_PARAMS)
    table[section][name] = value
    with pytest.raises(params.ParamError, match=name):
        params.lna(table)


def test_lna_parameters_with_an_unknown_or_missing_entry_fail():
    table = params.load(params.LNA_PARAMS)
    table["q1"]["spare_ohm"] = 1.0
    with pytest.raises(params.ParamError, match="unknown spare_ohm"):
        params.lna(table)
    del table["q1"]["spare_ohm"], table["bypass"]
    with pytest.raises(params.ParamError, match=r"\[bypass\]"):
        params.lna(table)


@pytest.mark.parametrize("value", [1, "false", None])
def test_pulldown_that_is_not_a_boolean_fails(value):
    table = params.load(params.LNA_PARAMS)
    table["follower"]["pulldown"] = value
    with pytest.raises(params.ParamError, match="pulldown"):
        params.lna(table)


def test_plain_follower_drops_the_pulldown_parts_and_refuses_them():
    table = params.load(params.LNA_PARAMS)
    table["follower"]["pulldown"] = False
    with pytest.raises(params.ParamError, match="rc2_ohm belongs to the active pull-down"):
        params.lna(table)
    del table["follower"]["rc2_ohm"], table["follower"]["cpd_pf"]
    values = params.lna(table)
    assert "rc2_ohm" not in values["follower"] and values["follower"]["pulldown"] is False
    sys.path.insert(0, str(ROOT / "cells"))
    import write_netlists

    primitives = params.load(params.PARAMS)
    text = write_netlists.lna(values, params.hbt_array(primitives), params.hbt_mirror(primitives))
    assert "XQ2 VDD C1 e2a VSS" in text and "XRC2" not in text and "XCPD" not in text
    # the active pull-down's netlist has both, with Q2's collector on c2
    both = write_netlists.lna(params.lna(params.load(params.LNA_PARAMS)), params.hbt_array(primitives),
                              params.hbt_mirror(primitives))
    assert "XQ2 c2 C1 e2a VSS" in both and "XRC2 VDD c2" in both and "XCPD0 c2 sb" in both


def test_plain_follower_attempt_needs_no_pulldown_choices(tmp_path):
    choices = solve.attempt(ROOT / "sizing" / "plain_follower.toml")
    assert choices["follower"]["pulldown"] is False
    text = (ROOT / "sizing" / "plain_follower.toml").read_text().replace("pulldown = false", "pulldown = 0")
    path = tmp_path / "attempt.toml"
    path.write_text(text)
    with pytest.raises(solve.SizingError, match="pulldown must be true or false"):
        solve.attempt(path)


def test_model_plain_follower_has_no_pull():
    """With no Rc2 the follower's gain is z_load / (z_e2 + z_load), the plain follower's, below the pull-down's."""
    values = solve.model_values(solve.plan_from(params.lna(params.load(params.LNA_PARAMS))))
    data = solve.devices(solve.plan_from(params.lna(params.load(params.LNA_PARAMS))), "tt", 27.0, 2.5)
    omega = 2 * math.pi * POINT_HZ
    pulled = model.follower(values, data, omega)[0]
    plain = model.follower({**values, "rc2": 0.0}, data, omega)[0]
    z_out = model.RS + 1 / (1j * omega * values["cout_pf"] * 1e-12)
    z_load = model.parallel(z_out, 1 / (1j * omega * values["sink_units"]
                                        * (data.sink_unit.cmu + data.sink_unit.cbcp)))
    z_e2 = model.emitter_impedance(data.q2, omega) + values["r2e"]
    assert plain == pytest.approx(z_load / (z_e2 + z_load), rel=1e-12)
    assert abs(pulled) > abs(plain)


def test_sink_core_is_optional_and_checked():
    table = params.load(params.LNA_PARAMS)
    table.pop("sink_core", None)
    assert "sink_core" not in params.lna(table)
    table["sink_core"] = {"i_ua": 26.6, "rp_ohm": 250.0, "rp_rsil_ohm": 2250.0}
    assert params.lna(table)["sink_core"]["rp_rsil_ohm"] == 2250.0
    for name, value in (("rp_rsil_ohm", -1.0), ("rp_ohm", 0.0), ("i_ua", "26")):
        bad = {**table, "sink_core": {**table["sink_core"], name: value}}
        with pytest.raises(params.ParamError, match=name):
            params.lna(bad)
    with pytest.raises(params.ParamError, match="unknown section sink_cor"):
        params.lna({**table, "sink_cor": {}})
    table["core"]["rp_rsil_ohm"] = 0
    assert params.lna(table)["core"]["rp_rsil_ohm"] == 0


def lna_body(table):
    """The device lines of the LNA's blocks written from a parameter table, every device named once in its block."""
    sys.path.insert(0, str(ROOT / "cells"))
    import write_netlists

    primitives = params.load(params.PARAMS)
    text = write_netlists.lna(params.lna(table), params.hbt_array(primitives), params.hbt_mirror(primitives))
    body = []
    for block in re.findall(r"^\.subckt (lna_\w+) .*?^\.ends \1$", text, re.M | re.S):
        lines = text.split(f".subckt {block} ", 1)[1].split(f".ends {block}", 1)[0].splitlines()[1:]
        names = [line.split()[0] for line in lines if line.startswith("X")]
        assert len(names) == len(set(names)), block
        body += lines
    assert body
    return "\n".join(body) + "\n"


def test_netlist_with_a_sink_core_names_every_device_once():
    table = params.load(params.LNA_PARAMS)
    table["sink_core"] = {"i_ua": 26.6, "rp_ohm": 250.0, "rp_rsil_ohm": 2250.0}
    table["q1"].pop("threshold_share", None)
    table["core"]["rp_rsil_ohm"] = 1250.0
    body = lna_body(table)
    # the sink's mirror on the sink core's line, Q1's replica on the first core's, and each core's RP in two parts
    assert re.search(r"^XMPS SREF pgS VDD VDD sg13_lv_pmos", body, re.M)
    assert re.search(r"^XMPR rb pg VDD VDD sg13_lv_pmos", body, re.M)
    assert re.search(r"^XRT pe px VSS rsil w=2u l=357.635u", body, re.M)
    assert re.search(r"^XRTS peS pxS VSS rsil ", body, re.M) and re.search(r"^XRPS pxS VSS VSS rppd ", body, re.M)
    assert body.count("sg13_lv_nmos") == 2


def test_sizing_stops_on_an_unknown_kit(tmp_path):
    env = {**os.environ, "ISHLAY_KIT": "nokit"}
    result = run([sys.executable, "-m", "ishlay.sizing", "sizing/ptat_reference.toml", "--out", str(tmp_path / "x")],
                 env=env)
    assert result.returncode != 0 and "nokit" in result.stdout + result.stderr
    assert not (tmp_path / "x").exists()


# NETLIST
def test_lna_netlist_holds_only_kit_devices_and_own_cells():
    text = (ROOT / "cells" / "lna.spice").read_text()
    top = text.split(".subckt lna RFIN RFOUT VDD VSS", 1)[1].split(".ends lna", 1)[0]
    # the top cell places the blocks alone
    placed = [line.split()[-1] for line in top.splitlines() if line.strip() and not line.startswith("*")]
    assert placed and all(cell.startswith("lna_") for cell in placed)
    body = lna_body(params.load(params.LNA_PARAMS))
    kinds = {}
    for line in body.splitlines():
        if line.strip() and not line.startswith("*"):
            assert line.startswith("X") and " m=" not in line, line
            name = next(word for word in line.split()[1:] if not re.match(r"^[A-Za-z]\w*$", word) is None
                        and word in ("npn13G2", "rppd", "rsil", "rhigh", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos",
                                     "hbt_array", "hbt_mirror"))
            kinds[name] = kinds.get(name, 0) + 1
    assert {"npn13G2", "rppd", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos", "hbt_array", "hbt_mirror"} <= set(kinds)
    assert set(kinds) <= {"npn13G2", "rppd", "rsil", "rhigh", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos",
                          "hbt_array", "hbt_mirror"}
    # one start-up NMOS a core, and the threshold core's own MN
    table = params.load(params.LNA_PARAMS)
    nmos = 1 + (2 if table.get("sink_core", {}).get("kind") == "threshold" else 1 if "sink_core" in table else 0)
    assert kinds["hbt_array"] == kinds["hbt_mirror"] == 1 and kinds["sg13_lv_nmos"] == nmos


# THRESHOLD CORE
THRESHOLD_SINK = {"i_ua": 27.3, "kind": "threshold", "rp_ohm": 15500.0, "rd1_ohm": 12000.0, "nmos_w_um": 4.0,
                  "nmos_l_um": 1.0}


def lone_nmos_vgs(section, temp, current, drain):
    """Vgs of a lone sg13_lv_nmos 4/1 with its drain held at drain volts that carries current, source and body on
    ground, from a sweep of its gate."""
    libs = {"mos_tt": LIBS, "mos_ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"),
            "mos_ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs")}[section]
    deck = device.kit_header(libs, temp) + [f"vd d 0 {drain:g}", "vg g 0 0", "XM d g 0 0 sg13_lv_nmos w=4u l=1u ng=1",
                                             ".control", "set num_threads=1", "set numdgt=9", "dc vg 0.2 0.7 0.0005",
                                             "let id = -i(vd)", "let found = vecmax(id)",
                                             "meas dc vgs find v(g) when id=" + f"{current:g}",
                                             "echo vgs_found $&vgs", ".endc", ".end", ""]
    found = re.search(r"^vgs_found (\S+)$", device.run_kit_deck(deck), re.M)
    assert found
    return float(found[1])


def threshold_core_op(core, corner, temp, vdd):
    """RP's current and MN's drain voltage in the threshold core alone at one corner and temperature."""
    sys.path.insert(0, str(ROOT / "cells"))
    import write_netlists

    body = [line.replace(" VSS ", " 0 ").replace(" VSS", " 0") for line in write_netlists.bias_core(core)]
    deck = device.kit_header(solve.SECTIONS[corner], temp) + [f"VDD VDD 0 {vdd:g}", *body, ".control",
                                                              "set num_threads=1", "set numdgt=9", "op",
                                                              "print v(pe) v(nb)", ".endc", ".end", ""]
    found = dict(re.findall(r"^v\((pe|nb)\) = (\S+)$", device.run_kit_deck(deck), re.M))
    assert set(found) == {"pe", "nb"}
    return float(found["pe"]), float(found["nb"])


@pytest.mark.parametrize("corner, temp", [("tt", 27.0), ("slow", -40.0), ("fast", 85.0)])
def test_threshold_core_current_is_vgs_over_rp(corner, temp):
    """The threshold core's current times RP, by hand from the kit's sheet resistance and contacts, is the Vgs
    of a lone NMOS of the same size that carries that current at the core's drain voltage, within 1 %. RP taken at
    the wrong resistor corner misses by 9 % or more, and the NMOS as a diode (drain on gate) by 4 %."""
    sys.path.insert(0, str(ROOT / "cells"))
    import write_netlists

    core = {**params.lna(params.load(params.LNA_PARAMS))["core"], **THRESHOLD_SINK}
    vdd = {"tt": 2.5, "slow": 2.375, "fast": 2.625}[corner]
    current = solve.core_currents(core, write_netlists, {corner: vdd})[corner, temp] * 1e-3
    section = solve.SECTIONS[corner]
    length = rppd.length_um(core["rp_ohm"], 1.0)
    dt = temp - 27.0
    body = rppd.sheet(section[1]) * length / 1.006 * (1 + 170e-6 * dt + 0.4e-6 * dt ** 2)
    contacts = 2 * rppd.contact_ohm_um() / 1.0 * (1 - 950e-6 * dt)
    _, drain = threshold_core_op(core, corner, temp, vdd)
    vgs = lone_nmos_vgs(section[0], temp, current, drain)
    assert current * (body + contacts) == pytest.approx(vgs, rel=0.01)


def test_threshold_core_parameters_are_checked():
    table = params.load(params.LNA_PARAMS)
    table["sink_core"] = dict(THRESHOLD_SINK)
    assert params.lna(table)["sink_core"]["kind"] == "threshold"
    for name, value, words in (("kind", "bandgap", "kind must be"), ("nmos_w_um", 0.0, "nmos_w_um"),
                               ("rp_rsil_ohm", 10.0, "unknown rp_rsil_ohm")):
        with pytest.raises(params.ParamError, match=words):
            params.lna({**table, "sink_core": {**THRESHOLD_SINK, name: value}})
    bare = {key: value for key, value in THRESHOLD_SINK.items() if key != "rd1_ohm"}
    with pytest.raises(params.ParamError, match="needs rd1_ohm"):
        params.lna({**table, "sink_core": bare})
    for share in (-0.1, 1.1, True):
        with pytest.raises(params.ParamError, match="threshold_share"):
            params.lna({**table, "q1": {**table["q1"], "threshold_share": share}})


def test_netlist_with_a_threshold_core_and_a_share_of_q1():
    table = params.load(params.LNA_PARAMS)
    table["sink_core"] = dict(THRESHOLD_SINK)
    table["q1"]["threshold_share"] = 0.25
    body = lna_body(table)
    assert re.search(r"^XMNS nbS peS VSS VSS sg13_lv_nmos w=4u l=1u", body, re.M)
    assert re.search(r"^XQFS cfS nbS peS VSS npn13G2", body, re.M)
    assert re.search(r"^XQSS cfS suS peS VSS npn13G2", body, re.M)
    assert re.search(r"^XRPS peS VSS VSS rppd w=1u", body, re.M) and not re.search(r"^XRTS ", body, re.M)

    # Q1's replica current split 3 to 1 between the PTAT core's line and the threshold core's
    # each finger's width is on the 5 nm grid, which moves a device by at most 2.5 nm a finger
    widths = {name: (float(width), int(fingers)) for name, width, fingers in
              re.findall(r"^X(MPRT?) rb pgS? VDD VDD sg13_lv_pmos w=([\d.]+)u l=\S+ ng=(\d+)", body, re.M)}
    replica = table["q1"]["ic_ma"] / table["q1"]["replica"] * table["q1"]["mirror_scale"]
    unit = table["core"]["pmos_w_um"]
    width, fingers = widths["MPR"]
    assert width == pytest.approx(unit * replica * 0.75 / (table["core"]["i_ua"] * 1e-3), abs=0.0025 * fingers + 1e-6)
    width, fingers = widths["MPRT"]
    assert width == pytest.approx(unit * replica * 0.25 / (THRESHOLD_SINK["i_ua"] * 1e-3), abs=0.0025 * fingers + 1e-6)
    assert re.search(r"^XMPRT rb pgS ", body, re.M)

    # a share of Q1 needs a threshold core to take it from
    table["sink_core"] = {"i_ua": 26.6, "rp_ohm": 250.0, "rp_rsil_ohm": 2250.0}
    with pytest.raises(params.ParamError, match="threshold_share needs"):
        lna_body(table)


@pytest.mark.parametrize("change, words", [
    (("sink_least_v = 0.65", "sink_vce_least_v = 0.45\nsink_least_v = 0.65"), "one of sink_vce_least_v"),
    (("sink_least_v = 0.65", ""), "one of sink_vce_least_v"),
    (('kind = "threshold"', 'kind = "bandgap"'), "kind must be"),
    (("nmos_l_um = 1.0\n", ""), "nmos_l_um"),
    (("[q1]\n", "[q1]\nthreshold_share = 1.5\n"), "threshold_share"),
    (("[attempt]\n", "[attempt]\nplates = 1\n"), "plates must be"),
])
def test_threshold_attempt_with_a_bad_choice_fails(tmp_path, change, words):
    with pytest.raises(solve.SizingError, match=words):
        solve.attempt(changed_attempt(tmp_path, "sink_threshold", *change))


def test_share_of_q1_without_a_threshold_core_fails(tmp_path):
    with pytest.raises(solve.SizingError, match="threshold_share needs"):
        solve.attempt(changed_attempt(tmp_path, "sink_supply", "[q1]\n", "[q1]\nthreshold_share = 0.5\n"))


# PLATE CAPACITANCE IN THE MODEL
@pytest.mark.parametrize("node", ["RFIN", "x1"])
def test_plate_at_the_input_by_hand(node):
    """A plate at RFIN shunts the input: z_in with it is z_in without it in parallel with the plate. Behind CIN
    (x1) it shunts what lies behind CIN, and CIN is then in series with that."""
    values = solve.model_values(solve.plan_from(params.lna(params.load(params.LNA_PARAMS))))
    data = solve.devices(solve.plan_from(params.lna(params.load(params.LNA_PARAMS))), "tt", 27.0, 2.5)
    omega = 2 * math.pi * 6e9
    bare = model.path(values, data, 6e9)
    plated = model.path({**values, "plates_ff": {node: 150.0}}, data, 6e9)
    y_plate = 1j * omega * 150e-15
    z_cin = 1 / (1j * omega * values["cin_pf"] * 1e-12)
    if node == "RFIN":
        assert plated.z_in == pytest.approx(1 / (1 / bare.z_in + y_plate), rel=1e-9)
    else:
        assert plated.z_in == pytest.approx(z_cin + 1 / (1 / (bare.z_in - z_cin) + y_plate), rel=1e-9)
    # the shunt lowers the gain at 6 GHz and moves the match away from 50 ohm here
    assert abs(plated.h_out) < abs(bare.h_out)
    assert abs(model.s_parameters({**values, "plates_ff": {node: 150.0}}, data, 6e9)[0]) > \
        abs(model.s_parameters(values, data, 6e9)[0])


def test_plate_at_rfout_by_hand():
    """A plate at RFOUT divides the follower's output between COUT and the load in parallel with the plate."""
    values = solve.model_values(solve.plan_from(params.lna(params.load(params.LNA_PARAMS))))
    data = solve.devices(solve.plan_from(params.lna(params.load(params.LNA_PARAMS))), "tt", 27.0, 2.5)
    omega = 2 * math.pi * 6e9
    plated = model.path({**values, "plates_ff": {"RFOUT": 40.0}}, data, 6e9)
    z_rfout = 1 / (1 / model.RS + 1j * omega * 40e-15)
    z_cout = 1 / (1j * omega * values["cout_pf"] * 1e-12)
    assert plated.to_out == pytest.approx(plated.gain2 * z_rfout / (z_rfout + z_cout), rel=1e-9)


# HEADROOM RULE
def headroom_case(sink_rule):
    corners = {"tt": 2.5, "slow": 2.375, "fast": 2.625}
    flat = {(corner, temp): 1.0 for corner in corners for temp in solve.TEMPS}
    plan = {"q1_law": flat, "sink_law": {**flat, ("slow", 85.0): 0.9}, "ic1_ma": 1.4, "sink_ma": 3.0}
    choices = {"q1": {"vce_least_v": 0.55, "re_ohm": 620.0}, "follower": {"nx": 4, "r2e_ohm": 20.0, **sink_rule}}
    return plan, choices, corners


def test_headroom_rule_holds_the_sink_devices_own_vce():
    """RL is the largest on its 10 ohm step that leaves the sink's output devices their VCE: by hand at the point
    where it is least (the slow corner's supply, cold for Q2's VBE), VDD less Q1's drop on RL, Q2's VBE, R2E's drop
    and a unit's share of the sink's current on its own 3 x 13 um emitter rppd at the resistor corner. Ten ohm more
    misses it."""
    plan, choices, corners = headroom_case({"sink_vce_least_v": 0.5})
    plan["rl_ohm"] = solve.load_resistor(plan, choices, corners)
    least = solve.headroom(plan, choices, corners)
    corner, temp = least["sink"][1:]
    assert least["sink"][0] >= 0.5 and corner == "slow"
    i2 = 3.0e-3 * plan["sink_law"][corner, temp]
    vbe2 = device.npn(4, i2, 1.3, corner=corner, temp=temp).vbe
    unit = rppd.sheet("res_wcs") * 13 / 3.006 + 2 * rppd.contact_ohm_um() / 3
    hand = 2.375 - 1.4e-3 * plan["rl_ohm"] - vbe2 - i2 * 20.0 - i2 / 14 * unit
    assert least["sink"][0] == pytest.approx(hand, abs=1e-6)
    assert hand - 1.4e-3 * 10 < 0.5


def test_node_rule_and_device_rule_in_both_orders():
    """The same 0.5 V read as node e2 (the earlier attempts' rule) allows a larger RL than read as the devices'
    own VCE, by the emitter rppd's drop over Q1's current; asking the device rule for that drop less gives the
    node rule's RL back."""
    plan, choices, corners = headroom_case({"sink_least_v": 0.5})
    node = solve.load_resistor(plan, choices, corners)
    plan_d, choices_d, _ = headroom_case({"sink_vce_least_v": 0.5})
    devices = solve.load_resistor(plan_d, choices_d, corners)
    drop = 3.0e-3 / 14 * (rppd.sheet("res_wcs") * 13 / 3.006 + 2 * rppd.contact_ohm_um() / 3)
    assert node > devices
    assert node - devices == pytest.approx(drop / 1.4e-3, abs=10)
    plan_d, choices_d, _ = headroom_case({"sink_vce_least_v": 0.5 - drop})
    assert solve.load_resistor(plan_d, choices_d, corners) == node


# SUPPLY AT THE CROSSING
LOAD = {"ic1": 1.2, "replica": 20, "i_core": 0.027, "cores": 2, "ru_ohm": 250000.0, "sink_core": 0.027}


def test_sink_allowance_by_hand():
    """6 mA less Q1 with its replica, the cores at 2.25 times their current (Q1's core at 1.1, the sink's at 1.3),
    the start-ups' RU at 2.625 V, then the part of the rest that the sink's outputs take at a gain of 14 (14 of
    every 15 parts), referred back to tt and 27 C through the sink's law of 1.25."""
    first = 1.2 * 1.05 * 1.2 + 2.25 * 0.027 * 1.1 + 2 * 2.625 / 250000.0 * 1e3
    rest = 6.0 - first - 2.25 * 0.027 * 1.3
    hand = rest / 1.25 * 14 / 15
    assert solve.sink_allowance(6.0, LOAD, 1.2, 1.1, 1.3, 1.25, 14, 2.625) == pytest.approx(hand, rel=1e-12)


def test_sink_allowance_with_a_larger_gain_leaves_the_sink_more():
    """At a gain of 42 the reference takes one part in 43 instead of one in 15."""
    fourteen = solve.sink_allowance(5.8, LOAD, 1.2, 1.1, 1.3, 1.25, 14, 2.625)
    forty_two = solve.sink_allowance(5.8, LOAD, 1.2, 1.1, 1.3, 1.25, 42, 2.625)
    assert forty_two / fourteen == pytest.approx((42 / 43) / (14 / 15), rel=1e-12)


def test_sink_allowance_falls_as_the_sink_law_rises():
    low = solve.sink_allowance(5.8, LOAD, 1.2, 1.1, 1.3, 1.30, 14, 2.625)
    high = solve.sink_allowance(5.8, LOAD, 1.2, 1.1, 1.3, 1.25, 14, 2.625)
    assert low < high


@pytest.mark.parametrize("budget", [
    [(3.2, ("fast", 85.0, 2.625)), (2.9, ("cross_slow", 85.0, 2.625))],
    [(2.9, ("cross_slow", 85.0, 2.625)), (3.2, ("fast", 85.0, 2.625))],
])
def test_least_allowance_in_either_order(budget):
    assert solve.least_allowance(budget) == (2.9, ("cross_slow", 85.0, 2.625))


def test_least_allowance_of_nothing_fails():
    with pytest.raises(solve.SizingError, match="no point"):
        solve.least_allowance([])


@pytest.mark.parametrize("value", ["-0.1", '"0.2"', "true"])
def test_crossing_margin_that_is_not_a_margin_fails(tmp_path, value):
    path = changed_attempt(tmp_path, "crossing_budget", "idd_crossing_ma = 0.2", f"idd_crossing_ma = {value}")
    with pytest.raises(solve.SizingError, match="idd_crossing_ma"):
        solve.attempt(path)


def test_crossing_core_law_reads_the_kit_sections(monkeypatch):
    """The crossing's core runs take the slow MOS and HBT sections with the fast resistor and capacitor ones, at
    both supplies and both temperature ends."""
    seen = []

    def fake(body, sections, vdd, temp, where):
        seen.append((sections, vdd, temp))
        return 0.03

    monkeypatch.setattr(solve, "core_body", lambda core, writer: [])
    monkeypatch.setattr(solve, "core_current", fake)
    found = solve.crossing_currents({}, None, (2.375, 2.625))
    assert set(found) == {(-40.0, 2.375), (-40.0, 2.625), (85.0, 2.375), (85.0, 2.625)}
    assert {entry[0] for entry in seen} == {("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs")}


# THE SINK'S OWN REFERENCE
def test_rhigh_length_by_hand():
    # (2200 - 2 x 80 / 6) x (6 - 0.04) / 1360 = 9.5246 um, on the 5 nm grid
    assert rppd.rhigh_length_um(2200, 6.0) == pytest.approx(9.525)
    assert rppd.rhigh_sheet() == 1360.0
    assert rppd.rhigh_sheet("res_bcs") == 1020.0 and rppd.rhigh_sheet("res_wcs") == 1700.0
    with pytest.raises(rppd.RppdError, match="rhigh"):
        rppd.rhigh_length_um(10.0, 6.0)


def follower_choices(**extra):
    return {"nx": 8, "r2e_ohm": 20.0, "riso_ohm": 2000.0, "sdrop_ohm": 2000.0, "cref_pf": 2.0, "cout_pf": 4.0,
            **extra}


def test_sink_gain_by_hand():
    """The gain of the sink with its own reference against a degenerated mirror by hand: each output carries the
    reference's current times (R_unit + RHS + re) / (R_unit + re), less VT ln of that ratio over R_unit, and the
    fifteen outputs add. Within 5 %, which a factor of two, a unit too many or a swapped ratio misses."""
    sys.path.insert(0, str(ROOT / "cells"))
    import write_netlists

    gain = solve.mirror_gain(follower_choices(ref_rhigh_ohm=2200.0), write_netlists, LIBS, 27.0)
    unit = solve.unit_resistor()
    rhs = rppd.rhigh_sheet() * rppd.rhigh_length_um(2200, 6.0) / 5.96 + 2 * rppd.rhigh_contact_ohm_um() / 6.0
    ratio = (unit + rhs) / unit
    vt = model.K * 300.15 / model.Q
    per_unit = ratio - vt * math.log(ratio) / (0.08e-3 * unit)
    assert gain == pytest.approx(15 * per_unit, rel=0.05)


def test_sink_gain_without_an_own_reference_fails():
    sys.path.insert(0, str(ROOT / "cells"))
    import write_netlists

    with pytest.raises(solve.SizingError, match="no reference of its own"):
        solve.mirror_gain(follower_choices(), write_netlists, LIBS, 27.0)


@pytest.mark.parametrize("change, words", [
    (("ptat_share = 0.6", "ptat_share = 1.5"), "ptat_share"),
    (("ptat_share = 0.6", "ptat_share = true"), "ptat_share"),
    (("ref_rhigh_ohm = 2200.0", "ref_rhigh_ohm = -5.0"), "ref_rhigh_ohm"),
    (("ref_rhigh_ohm = 2200.0", 'ref_rhigh_ohm = "2200"'), "ref_rhigh_ohm"),
])
def test_sink_reference_choice_that_is_garbled_fails(tmp_path, change, words):
    with pytest.raises(solve.SizingError, match=words):
        solve.attempt(changed_attempt(tmp_path, "sink_reference2", *change))


def test_ptat_share_without_a_sink_core_fails_in_the_attempt(tmp_path):
    with pytest.raises(solve.SizingError, match="ptat_share needs"):
        solve.attempt(changed_attempt(tmp_path, "ptat_reference", "[follower]\n", "[follower]\nptat_share = 0.5\n"))


@pytest.mark.parametrize("own, units", [({}, 14), ({"ref_rhigh_ohm": 2200.0}, 15)])
def test_sink_units_and_unit_current(own, units):
    """With its own reference the hbt_mirror's reference is a fifteenth output, and a unit carries the sink over
    fifteen; without it a unit carries the reference current."""
    plan = {"follower": own, "sink_ma": 3.0, "sink_ref_ma": 0.2}
    assert solve.sink_units(own) == units
    assert solve.unit_ma(plan) == pytest.approx(3.0 / 15 if own else 0.2)
