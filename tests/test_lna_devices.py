import re
import sys
from pathlib import Path

import pytest

from ishlay import lna_devices, params

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import write_dc  # noqa: E402
import write_startup  # noqa: E402

SIZE = re.compile(r"(\w+)=([\d.]+)u?")


def committed_blocks():
    primitives = params.load(params.PARAMS)
    values = params.lna(params.load(params.LNA_PARAMS))
    return lna_devices.blocks(values, params.hbt_array(primitives), params.hbt_mirror(primitives))


def netlist_devices(text):
    """{block: {instance: (model, nodes, {size: number})}} of the .subckt lna_* blocks, read from the text."""
    found = {}
    for name, body in re.findall(r"^\.subckt (lna_\w+) [^\n]*\n(.*?)^\.ends \1$", text, re.M | re.S):
        devices = {}
        for line in body.splitlines():
            if not line.startswith("X"):
                continue
            words = line.split()
            plain = [w for w in words if "=" not in w]
            sizes = {key.lower(): float(value) for key, value in SIZE.findall(" ".join(w for w in words if "=" in w))}
            assert words[0] not in devices, f"{name}: {words[0]} twice"
            devices[words[0]] = (plain[-1], tuple(plain[1:-1]), sizes)
        found[name] = devices
    return found


# THE NETLIST AGAINST THE FUNCTION
def test_netlist_sizes_are_the_functions():
    """Every device of cells/lna.spice, read back from the text, has the nodes and sizes that lna_devices gives."""
    read = netlist_devices((ROOT / "cells" / "lna.spice").read_text())
    blocks = committed_blocks()
    assert sorted(read) == sorted(block.name for block in blocks)
    keys = {"w_um": "w", "l_um": "l", "ng": "ng", "nx": "nx"}
    for block in blocks:
        assert sorted(read[block.name]) == sorted(f"X{device.name}" for device in block.devices), block.name
        for device in block.devices:
            model, nodes, sizes = read[block.name][f"X{device.name}"]
            assert (model, nodes) == (device.model, device.nodes), device.name
            if device.model in lna_devices.PRIMITIVES:
                assert sizes == {}
                continue
            fixed = {"rppd": {"b": 0}, "rsil": {"b": 0}, "rhigh": {"b": 0},
                     "npn13G2": {"le": lna_devices.NPN_LE_UM, "we": lna_devices.NPN_WE_UM}}.get(device.model, {})
            wanted = {keys[key]: value for key, value in device.size.items()} | fixed
            assert sizes == pytest.approx(wanted, abs=5e-4), device.name


def test_top_cell_joins_every_port_of_every_block():
    text = (ROOT / "cells" / "lna.spice").read_text()
    top = text.split(".subckt lna RFIN RFOUT VDD VSS\n", 1)[1].split(".ends lna", 1)[0].splitlines()
    blocks = {block.name: block for block in committed_blocks()}
    placed = [line.split() for line in top if line.startswith("X")]
    assert sorted(words[-1] for words in placed) == sorted(blocks)
    for words in placed:
        assert len(words) - 2 == len(blocks[words[-1]].ports), words[0]


def test_dc_and_startup_decks_list_the_blocks_devices():
    """The benches' device lists, read from the committed decks, against the devices of the blocks under their
    instances: every lv MOS by its path, and the HBTs by count with the primitives' devices inside."""
    primitives = params.load(params.PARAMS)
    count, _ = params.hbt_array(primitives)
    mirror_hbts = len(params.mirror_order(params.hbt_mirror(primitives).ratio))
    blocks = {block.name: block for block in committed_blocks()}
    mos, hbts = set(), 0
    for instance, cell, _ in lna_devices.TOP:
        for device in blocks[cell].devices:
            path = f"xdut.{instance.lower()}.x{device.name.lower()}"
            if device.model.startswith("sg13_lv"):
                mos.add(path)
            hbts += {"npn13G2": 1, "hbt_array": count, "hbt_mirror": mirror_hbts}.get(device.model, 0)
    dc_hbts, dc_mos = write_dc.listed((ROOT / "benches" / "dc.sp").read_text())
    _, startup_mos = write_startup.listed((ROOT / "benches" / "startup.sp").read_text())
    assert set(dc_mos) == set(startup_mos) == mos and len(dc_mos) == len(mos)
    assert len(dc_hbts) == len(set(dc_hbts)) == hbts


# SIZES
def test_pmos_fingers_lie_on_the_grid():
    for block in committed_blocks():
        for device in block.devices:
            if device.model == "sg13_lv_pmos":
                finger = device.size["w_um"] / device.size["ng"]
                assert finger <= lna_devices.FINGER_UM * 1.5
                assert abs(finger / 0.005 - round(finger / 0.005)) < 1e-6, device.name


def test_pmos_width_is_the_ratio_to_a_grid_step_a_finger():
    core = {"pmos_w_um": 16.0, "pmos_l_um": 4.0}
    device = lna_devices.pmos("M", "d", 1.4457, core, "g")
    # 23.131 um in 6 fingers of 3.855 um
    assert device.size == {"w_um": 23.13, "l_um": 4.0, "ng": 6}


@pytest.mark.parametrize("count, grid", [(1, (1, 1)), (2, (1, 2)), (7, (1, 7)), (10, (2, 5)), (12, (3, 4)),
                                         (16, (4, 4))])
def test_array_grid(count, grid):
    assert lna_devices.grid_of(count) == grid


def test_mim_units_of_a_hand_value():
    # 2.5 pF is 1666.7 um2 at 1.5 fF/um2, two units of 28.87 um a side
    assert lna_devices.mim_units(2.5) == (2, 28.87)
    count, side = lna_devices.mim_units(14.0)
    assert count == 12 and side * side * count * lna_devices.MIM_FF_UM2 / 1000 == pytest.approx(14.0, rel=1e-3)


# POWER-UP NETWORK
def power_up_values(**table):
    values = params.lna(params.load(params.LNA_PARAMS))
    values["power_up"] = {"gate_pf": 0, "gate_sink_pf": 0, "drain_pf": 0, "precharge_ratio": 0,
                          "precharge_ohm": 0, **table}
    return values


def names(values):
    return {device.name for device in lna_devices.bias(values).devices}


def test_power_up_parts_come_and_go_with_their_entries():
    bare = names(power_up_values())
    assert not {name for name in bare if name.startswith(("CPG", "CV")) or name in ("QPB", "RPB1", "RPB2")}
    gates = names(power_up_values(gate_pf=2.5, gate_sink_pf=6.0)) - bare
    assert gates == {"CPG0", "CPG1"} | {f"CPGS{k}" for k in range(5)}
    drains = names(power_up_values(drain_pf=0.25)) - bare
    assert drains == {"CVSD0", "CVD2S0", "CVSDS0"}
    precharge = lna_devices.bias(power_up_values(precharge_ratio=0.8, precharge_ohm=150000.0)).devices
    found = {device.name: device for device in precharge}
    assert found["QPB"].nodes == ("VDD", "pb", "BASE", "VSS")
    assert found["RPB1"].nodes == ("VDD", "pb", "VSS") and found["RPB2"].nodes == ("pb", "VSS", "VSS")


def test_divider_of_the_precharge_by_hand():
    """0.8 of 150 kohm below the tap: RPB2 is four times RPB1 in length at the same width."""
    found = {d.name: d for d in lna_devices.bias(power_up_values(precharge_ratio=0.8, precharge_ohm=150000.0)).devices}
    assert found["RPB2"].size["l_um"] / found["RPB1"].size["l_um"] == pytest.approx(4.0, rel=0.02)


def test_drain_mim_only_where_the_sense_drain_exists(monkeypatch):
    monkeypatch.setattr(lna_devices, "start_up", lambda core, tag, collector, emitter: [])
    assert names(power_up_values(drain_pf=0.25)) & {"CVSD0", "CVSDS0", "CVD2S0"} == {"CVD2S0"}


@pytest.mark.parametrize("change, words", [
    ({"precharge_ratio": 1.0}, "from 0 up to 1"),
    ({"precharge_ratio": -0.1}, "from 0 up to 1"),
    ({"precharge_ratio": 0.8, "precharge_ohm": 0}, "both be zero or both be set"),
    ({"precharge_ratio": 0, "precharge_ohm": 1000.0}, "both be zero or both be set"),
    ({"gate_pf": -1.0}, "zero or a positive number"),
    ({"gate_pf": True}, "zero or a positive number"),
    ({"drain_pf": None}, "needs drain_pf"),
    ({"spare_pf": 1.0}, "unknown spare_pf"),
])
def test_power_up_entries_are_checked(change, words):
    table = params.load(params.LNA_PARAMS)
    table["power_up"] = {"gate_pf": 2.5, "gate_sink_pf": 6.0, "drain_pf": 0.25, "precharge_ratio": 0.8,
                         "precharge_ohm": 150000.0}
    for key, value in change.items():
        if value is None:
            del table["power_up"][key]
        else:
            table["power_up"][key] = value
    with pytest.raises(params.ParamError, match=words):
        params.lna(table)


def test_lna_without_a_power_up_network_loads():
    table = params.load(params.LNA_PARAMS)
    del table["power_up"]
    values = params.lna(table)
    assert "power_up" not in values and not lna_devices.power_up(values, None, [])


def test_block_table_of_the_lna_notes_names_each_block_and_its_ports():
    """The Blocks table of doc/lna.rst against the blocks: each block once, its ports in order, and the top
    cell's nets on them."""
    text = (ROOT / "doc" / "lna.rst").read_text()
    table = text.split("Blocks\n------\n", 1)[1].split("\nBlock layouts\n", 1)[0]
    rows = re.findall(r"^   \* - (lna_\w+)\n     - ([^\n]+)\n", table, re.M)
    blocks = {block.name: block for block in committed_blocks()}
    assert [name for name, _ in rows] == [cell for _, cell, _ in lna_devices.TOP] == list(blocks)
    for name, ports in rows:
        assert tuple(ports.split()) == blocks[name].ports, name


# THE SINK'S OWN REFERENCE AND ITS PTAT SHARE
def sink_values(**follower):
    values = params.lna(params.load(params.LNA_PARAMS))
    values["follower"] = {name: value for name, value in values["follower"].items()
                          if name not in ("ptat_share", "ref_rhigh_ohm")} | follower
    return values


def by_name(devices):
    return {device.name: device for device in devices}


def test_ptat_share_splits_the_reference_between_the_cores():
    """A 0.6 share: MPSP on Q1's core carries 0.6 of the reference over that core's current and MPS on the sink's
    core 0.4 over its own, each as wide as its ratio times the core's 16 um device, to a grid step a finger."""
    values = sink_values(ptat_share=0.6)
    found = by_name(lna_devices.bias(values).devices)
    out, core, sink = values["follower"], values["core"], values["sink_core"]
    for name, share, i_ua, gate in (("MPSP", 0.6, core["i_ua"], "pg"), ("MPS", 0.4, sink["i_ua"], "pgS")):
        hand = out["sink_ref_ma"] * share / (i_ua * 1e-3) * out["mirror_scale"] * core["pmos_w_um"]
        assert found[name].nodes == ("SREF", gate, "VDD", "VDD")
        assert found[name].size["w_um"] == pytest.approx(hand, abs=0.01 * found[name].size["ng"])
    alone = by_name(lna_devices.bias(sink_values()).devices)
    assert "MPSP" not in alone and alone["MPS"].nodes[1] == "pgS"


def test_ptat_share_without_a_sink_core_fails():
    values = sink_values(ptat_share=0.5)
    del values["sink_core"]
    values["q1"].pop("threshold_share", None)
    with pytest.raises(params.ParamError, match="ptat_share needs"):
        lna_devices.bias(values)


def test_own_reference_joins_the_mirrors_reference_to_its_outputs():
    mirror = params.hbt_mirror(params.load(params.PARAMS))
    found = by_name(lna_devices.follower(sink_values(ref_rhigh_ohm=2200.0), mirror).devices)
    assert found["SINK"].nodes == ("OUT", "OUT", "sb", "VSS")
    assert found["QRS"].nodes == ("iref", "sb", "ers", "VSS") and found["QRS"].size == {"nx": mirror.nx}
    assert found["RRS"].size == {"w_um": mirror.w_um, "l_um": mirror.l_um}
    assert found["RHS"].model == "rhigh" and found["RHS"].nodes == ("ehs", "VSS", "VSS")
    plain = by_name(lna_devices.follower(sink_values(), mirror).devices)
    assert plain["SINK"].nodes == ("iref", "OUT", "sb", "VSS") and not {"QRS", "RRS", "RHS"} & set(plain)


@pytest.mark.parametrize("name, value, words", [
    ("ptat_share", 1.2, "from 0 to 1"), ("ptat_share", True, "from 0 to 1"), ("ref_rhigh_ohm", 0, "positive"),
    ("ref_rhigh_ohm", "2200", "positive"),
])
def test_sink_reference_entries_are_checked(name, value, words):
    table = params.load(params.LNA_PARAMS)
    table["follower"][name] = value
    with pytest.raises(params.ParamError, match=f"{name} must be .*{words}"):
        params.lna(table)


@pytest.mark.parametrize("units", [1, 2])
def test_pair_units_repeat_the_delta_vbe_pair(units):
    """QA's 2 emitters and QB's three devices of 8 are drawn units times over, so the emitter ratio stays 12."""
    values = params.lna(params.load(params.LNA_PARAMS))
    core = {**values["core"], "pair_units": units}
    found = by_name(lna_devices.delta_vbe_core(core))
    qa = [d for name, d in found.items() if name.startswith("QA")]
    qb = [d for name, d in found.items() if name.startswith("QB")]
    assert len(qa) == units and len(qb) == 3 * units
    assert sum(d.size["nx"] for d in qb) / sum(d.size["nx"] for d in qa) == 12
    assert {d.nodes for d in qa} == {("ca", "ca", "VSS", "VSS")}


@pytest.mark.parametrize("value", [0, 5, 2.0, True])
def test_pair_units_that_are_no_count_fail(value):
    table = params.load(params.LNA_PARAMS)
    table["core"]["pair_units"] = value
    with pytest.raises(params.ParamError, match="pair_units must be an integer from 1 to 4"):
        params.lna(table)
