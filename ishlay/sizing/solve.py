import math
import re
import sys
import tomllib
from pathlib import Path

from ishlay import lna_devices, params, rppd
from ishlay.sizing import device, model

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SECTIONS = {"tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ"),
            "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"),
            "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs")}
TEMPS = (-40.0, 27.0, 85.0)
# slow transistors against fast passives, the crossing where the threshold core gives the most current
CROSSING = "cross_slow"
CROSSING_SECTIONS = ("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs")
CROSSING_TEMPS = (-40.0, 85.0)
BAND = (1e9, 3.5e9, 6e9)
MATCH_FREQ = 3.5e9
SINK_UNITS = 14
SINK_RATIO = 14


class SizingError(ValueError):
    pass


# INPUTS
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise SizingError(f"{path}: not readable: {err}") from None


def limits(path=LIMITS):
    """The rows that the sizing aims at and the corners' supplies, from the specification table."""
    table = read_toml(path)
    rows = {row.get("name"): row for row in table.get("spec", [])}
    wanted = {"idd": "max", "vce": "max", "s21": "min", "s11": "max", "nf": "max"}
    found = {}
    for name, bound in wanted.items():
        if name not in rows or bound not in rows[name]:
            raise SizingError(f"{path}: the row {name} with a {bound} is missing")
        found[name] = float(rows[name][bound])
    corners = {corner.get("name"): float(corner["vdd"]) for corner in table.get("corner", []) if "vdd" in corner}
    if set(corners) != set(SECTIONS):
        raise SizingError(f"{path}: expected the corners {', '.join(SECTIONS)}, found {', '.join(corners) or 'none'}")
    return found, corners


def attempt(path):
    table = read_toml(path)
    need = {"attempt": ("name", "idea"),
            "q1": ("replica", "re_ohm", "rdeg_ohm", "cdeg_pf", "cin_pf", "cb_pf", "rbb_ohm", "vce_least_v"),
            "follower": ("nx", "r2e_ohm", "rc2_least_ohm", "cpd_pf", "cout_pf", "riso_ohm", "sdrop_ohm", "cref_pf"),
            "core": ("rp_ohm", "rd1_ohm", "rd2_ohm", "pmos_w_um", "pmos_l_um", "rs1_ohm", "rs2_ohm", "ru_ohm"),
            "bypass": ("c_pf", "r_ohm"), "margins": ("idd_ma", "vce_v", "s11_db", "s21_db")}
    table.get("core", {}).setdefault("rp_rsil_ohm", 0.0)
    table.setdefault("attempt", {}).setdefault("plates", False)
    if not isinstance(table["attempt"]["plates"], bool):
        raise SizingError(f"{path}: [attempt] plates must be true or false")
    if "sink_core" in table:
        kind = table["sink_core"].setdefault("kind", "delta_vbe")
        if kind == "threshold":
            need["sink_core"] = ("rp_ohm", "rd1_ohm", "nmos_w_um", "nmos_l_um")
        elif kind == "delta_vbe":
            need["sink_core"] = ("rp_ohm",)
            table["sink_core"].setdefault("rp_rsil_ohm", 0.0)
        else:
            raise SizingError(f"{path}: [sink_core] kind must be delta_vbe or threshold, got {kind!r}")
    crossing = table.get("margins", {}).get("idd_crossing_ma")
    if crossing is not None and (isinstance(crossing, bool) or not isinstance(crossing, (int, float)) or crossing < 0):
        raise SizingError(f"{path}: [margins] idd_crossing_ma must be a number of 0 or more")
    share = table.get("q1", {}).setdefault("threshold_share", 0.0)
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share <= 1:
        raise SizingError(f"{path}: [q1] threshold_share must be a number from 0 to 1")
    if share and table.get("sink_core", {}).get("kind") != "threshold":
        raise SizingError(f"{path}: [q1] threshold_share needs a [sink_core] of kind threshold")
    follower = table.get("follower", {})
    ptat = follower.get("ptat_share", 0.0)
    if isinstance(ptat, bool) or not isinstance(ptat, (int, float)) or not 0 <= ptat <= 1:
        raise SizingError(f"{path}: [follower] ptat_share must be a number from 0 to 1")
    if ptat and "sink_core" not in table:
        raise SizingError(f"{path}: [follower] ptat_share needs a [sink_core]")
    rhigh_ohm = follower.get("ref_rhigh_ohm")
    if rhigh_ohm is not None and (isinstance(rhigh_ohm, bool) or not isinstance(rhigh_ohm, (int, float))
                                  or not rhigh_ohm > 0):
        raise SizingError(f"{path}: [follower] ref_rhigh_ohm must be a positive number")
    follower.setdefault("pulldown", True)
    if not isinstance(follower["pulldown"], bool):
        raise SizingError(f"{path}: [follower] pulldown must be true or false")
    if not follower["pulldown"]:
        # a plain follower: Q2's collector on VDD and the sink's base on its reference alone
        need["follower"] = tuple(name for name in need["follower"] if name not in ("rc2_least_ohm", "cpd_pf"))
    # the sink's headroom as its output devices' own VCE, or, in the earlier attempts, as the voltage of node e2
    headroom = [name for name in ("sink_vce_least_v", "sink_least_v") if name in follower]
    if len(headroom) != 1:
        raise SizingError(f"{path}: [follower] needs one of sink_vce_least_v and sink_least_v")
    for section, names in need.items():
        missing = [name for name in names if name not in table.get(section, {})]
        if missing:
            raise SizingError(f"{path}: [{section}] needs {', '.join(missing)}")
    return table


# BIAS CORE
def core_currents(core, write_netlists, corners):
    """The core's branch current in mA at every corner and temperature, from the drawn core in ngspice."""
    body = core_body(core, write_netlists)
    return {(corner, temp): core_current(body, SECTIONS[corner], vdd, temp, corner)
            for corner, vdd in corners.items() for temp in TEMPS}


def crossing_currents(core, write_netlists, supplies):
    """The core's branch current in mA at the crossing, {(temp, vdd): mA} at both ends of the temperature range and
    at each supply."""
    body = core_body(core, write_netlists)
    return {(temp, vdd): core_current(body, CROSSING_SECTIONS, vdd, temp, CROSSING)
            for temp in CROSSING_TEMPS for vdd in supplies}


def core_body(core, write_netlists):
    """The core's lines on node 0, with a meter in series with RP."""
    body = [line.replace(" VSS ", " 0 ").replace(" VSS", " 0") for line in write_netlists.bias_core(core)]
    rp = [k for k, line in enumerate(body) if line.startswith("XRP ") and line.split()[2] == "0"]
    if len(rp) != 1:
        raise SizingError("the bias core has no RP to VSS to measure its current on")
    words = body[rp[0]].split()
    body[rp[0]] = " ".join(words[:2] + ["pm"] + words[3:])
    return body


def core_current(body, sections, vdd, temp, where):
    deck = device.kit_header(sections, temp) + [f"VDD VDD 0 {vdd:g}", "vmeas pm 0 0", *body]
    text = device.run_kit_deck(deck + [".control", "set num_threads=1", "op", "print i(vmeas)", ".endc", ".end", ""])
    found = re.search(r"^i\(vmeas\) = (\S+)$", text, re.M)
    if not found or not float(found[1]) > 0:
        raise SizingError(f"the bias core gives no current at {where}, {temp:g} C:\n{text[-1500:]}")
    return float(found[1]) * 1e3


# DEVICE DATA
def devices(plan, corner, temp, vdd):
    """Device data at the planned currents of one corner and temperature."""
    law, sink_law = plan["q1_law"][corner, temp], plan["sink_law"][corner, temp]
    ic1, i2 = plan["ic1_ma"] * law * 1e-3, plan["sink_ma"] * sink_law * 1e-3
    unit = unit_ma(plan) * sink_law * 1e-3
    q1, out = plan["q1"], plan["follower"]
    hbt = SECTIONS[corner][3]
    half = device.npn(10, ic1 / 2, 0.8, corner=corner_name(hbt), temp=temp)
    vb1 = half.vbe + ic1 * q1["re_ohm"]
    vc1 = vdd - ic1 * plan["rl_ohm"]
    vce1 = max(vc1 - ic1 * q1["re_ohm"], 0.2)
    q1_small = half._replace(ic=ic1, gm=2 * half.gm, gpi=2 * half.gpi, rb=half.rb / 2, go=2 * half.go,
                             cpi=2 * half.cpi, cmu=2 * half.cmu, cbep=2 * half.cbep, cbcp=2 * half.cbcp,
                             re=half.re / 2)
    y = device.common_base_y(10, 2, ic1, vce1, list(BAND), vb=vb1, corner=corner_name(hbt), temp=temp)
    q2 = device.npn(out["nx"], i2, 1.3, corner=corner_name(hbt), temp=temp)
    sink = device.npn(1, unit, 0.5, corner=corner_name(hbt), temp=temp)
    return model.Devices(q1=q1_small, q1_y=dict(zip(BAND, y)), q2=q2, sink_unit=sink)


def corner_name(section):
    return {value: key for key, value in device.CORNER_LIBS.items()}[section]


PLATE_NODES = ("RFIN", "x1", "e1", "e2", "RFOUT")  # the nodes where the model carries plate capacitance


def plate_shunts(choices, write_netlists):
    """Plate capacitance in fF from the model's nodes to VSS, for the arrays that the netlist writer draws on the
    signal path, from the extracted cmim_array's values per unit (cells/cmim_plates.toml)."""
    from ishlay.sizing import plates

    q1, out = choices["q1"], choices["follower"]
    arrays = (write_netlists.capacitor("CIN", "x1", "RFIN", q1["cin_pf"])
              + (write_netlists.capacitor("CDEG", "e1", "x1", q1["cdeg_pf"]) if q1["cdeg_pf"] else [])
              + write_netlists.capacitor("COUT", "e2", "RFOUT", out["cout_pf"]))
    text = "\n".join([".subckt lna RFIN RFOUT VDD VSS", *arrays, ".ends lna"])
    found = plates.shunts(text, plates.load(plates.DATA))
    return {node: found.get(node, 0.0) for node in PLATE_NODES}


def unit_resistor(section="res_typ"):
    """The hbt_mirror's 3 x 13 um emitter rppd of one unit at a resistor corner."""
    return rppd.sheet(section) * 13 / 3.006 + 2 * rppd.contact_ohm_um() / 3


def sink_units(out):
    """The sink's output devices: the hbt_mirror's outputs, and its reference as well where the sink has a
    reference of its own (ref_rhigh_ohm)."""
    return SINK_UNITS + 1 if out.get("ref_rhigh_ohm") else SINK_UNITS


def unit_ma(plan):
    """One output device's current in mA at tt and 27 C."""
    if plan["follower"].get("ref_rhigh_ohm"):
        return plan["sink_ma"] / sink_units(plan["follower"])
    return plan["sink_ref_ma"]


def model_values(plan):
    q1, out = plan["q1"], plan["follower"]
    sink_r = unit_resistor()
    return {"rdeg": q1["rdeg_ohm"], "cdeg_pf": q1["cdeg_pf"], "re": q1["re_ohm"], "rl": plan["rl_ohm"],
            "cin_pf": q1["cin_pf"], "cout_pf": out["cout_pf"], "r2e": out["r2e_ohm"], "rc2": plan["rc2_ohm"],
            "cpd_pf": out.get("cpd_pf", 0.0), "riso": out["riso_ohm"], "sink_units": sink_units(out),
            "sink_r_unit": sink_r,
            "cb_pf": q1["cb_pf"], "rbb": q1["rbb_ohm"],
            "c_wire_ff": 0.0, "plates_ff": plan.get("plates_ff", {})}


# SOLVE
MATCH_POINTS = (("tt", 27.0), ("fast", -40.0), ("fast", 85.0))


def s11_db(plan, corner, temp, vdd):
    data = devices(plan, corner, temp, vdd)
    return max(20 * math.log10(abs(model.s_parameters(model_values(plan), data, f)[0])) for f in BAND)


def load_resistor(plan, choices, corners):
    """The largest RL, on a 10 ohm step, that leaves Q1 and the sink's output devices their least VCE at every
    corner and temperature, and stays at or below the attempt's rl_most_ohm where it gives one. The fast corner at
    85 C draws the most current and the slow one has the least supply. Q1's emitter sits at its current times RE,
    and each of the sink's outputs at its share of the sink's current times its own emitter rppd. An attempt with
    sink_least_v bounds the voltage of node e2 instead, as the earlier attempts did."""
    q1, out = choices["q1"], choices["follower"]
    limits = [q1.get("rl_most_ohm", math.inf)]
    for corner, vdd in corners.items():
        for temp in TEMPS:
            ic1 = plan["ic1_ma"] * plan["q1_law"][corner, temp] * 1e-3
            i2 = plan["sink_ma"] * plan["sink_law"][corner, temp] * 1e-3
            vbe2 = device.npn(out["nx"], i2, 1.3, corner=corner, temp=temp).vbe
            offset = plan.get("vce_offset", {})
            limits.append((vdd - q1["vce_least_v"] - offset.get("Q1", 0.0)) / ic1 - q1["re_ohm"])
            if "sink_vce_least_v" in out:
                emitter = i2 / sink_units(out) * unit_resistor(SECTIONS[corner][1])
                least = out["sink_vce_least_v"] + offset.get("sink", 0.0) + emitter
            else:
                least = out["sink_least_v"]
            limits.append((vdd - vbe2 - i2 * out["r2e_ohm"] - least) / ic1)
    return float(math.floor(min(limits) / 10) * 10)


def headroom(plan, choices, corners):
    """Q1's and the sink's output devices' least VCE over the corners and temperatures at the planned RL, with
    where each falls, from the same terms as load_resistor."""
    q1, out = choices["q1"], choices["follower"]
    found = {"Q1": [], "sink": []}
    for corner, vdd in corners.items():
        for temp in TEMPS:
            ic1 = plan["ic1_ma"] * plan["q1_law"][corner, temp] * 1e-3
            i2 = plan["sink_ma"] * plan["sink_law"][corner, temp] * 1e-3
            vbe2 = device.npn(out["nx"], i2, 1.3, corner=corner, temp=temp).vbe
            vc1 = vdd - ic1 * plan["rl_ohm"]
            found["Q1"].append((vc1 - ic1 * q1["re_ohm"], corner, temp))
            emitter = i2 / sink_units(out) * unit_resistor(SECTIONS[corner][1])
            found["sink"].append((vc1 - vbe2 - i2 * out["r2e_ohm"] - emitter, corner, temp))
    return {name: min(values) for name, values in found.items()}


def solve(choices, rows, corners, write_netlists, vce_offset=None, s11_offset_db=0.0, idd_offset_ma=0.0):
    """The plan of one attempt. vce_offset raises the least VCE that the headroom rule asks of Q1 and of the
    sink's outputs ({"Q1": volts, "sink": volts}), s11_offset_db lowers the model's S11 target and idd_offset_ma
    the supply that the model allows at the crossing, each by what the drawn netlist fell short of the model."""
    q1, out, core = choices["q1"], choices["follower"], choices["core"]
    currents = core_currents(core, write_netlists, corners)
    i_core = currents["tt", 27.0]
    law = {key: value / i_core for key, value in currents.items()}
    plan = {"q1": q1, "follower": out, "law": law, "i_core_ma": i_core, "sink_law": law, "sink_core_ma": 0.0,
            "vce_offset": dict(vce_offset or {}), "gain": SINK_RATIO}
    if "sink_core" in choices:
        # the sink's own core, whose RP sets a law of its own
        sink_currents = core_currents({**core, **choices["sink_core"]}, write_netlists, corners)
        plan["sink_core_ma"] = sink_currents["tt", 27.0]
        plan["sink_law"] = {key: value / plan["sink_core_ma"] for key, value in sink_currents.items()}
    core_law = plan["sink_law"]  # the sink core's own, which Q1's share and the core's draw follow
    share = q1["threshold_share"]
    plan["q1_law"] = {key: (1 - share) * law[key] + share * core_law[key] for key in law}
    ptat = out.get("ptat_share", 0.0)
    plan["sink_law"] = {key: (1 - ptat) * core_law[key] + ptat * law[key] for key in law}
    if out.get("ref_rhigh_ohm"):
        # the sink's own reference: its gain over the resistor corners and temperatures follows the law too
        gains = {(corner, temp): mirror_gain(out, write_netlists, SECTIONS[corner], temp)
                 for corner in corners for temp in TEMPS}
        plan["gain"] = gains["tt", 27.0]
        plan["gain_law"] = {key: value / plan["gain"] for key, value in gains.items()}
        plan["sink_law"] = {key: value * plan["gain_law"][key] for key, value in plan["sink_law"].items()}
    if choices["attempt"]["plates"]:
        plan["plates_ff"] = plate_shunts(choices, write_netlists)

    # Q1's current: the largest that keeps S11 inside its row, less the margin, where the match is worst. More
    # current lowers the input impedance below 50 ohm and raises gm, so it buys noise figure until S11 stops it.
    plan.update(rl_ohm=560.0, rc2_ohm=out["rc2_least_ohm"] if out["pulldown"] else 0.0, sink_ma=2.5,
                sink_ref_ma=2.5 / plan["gain"])
    target = rows["s11"] - choices["margins"]["s11_db"] - s11_offset_db
    plan["s11_offset_db"] = s11_offset_db
    for _ in range(2):
        low, high = 0.5, 3.0
        for _ in range(12):
            plan["ic1_ma"] = (low + high) / 2
            worst = max(s11_db(plan, corner, temp, corners[corner]) for corner, temp in MATCH_POINTS)
            low, high = (plan["ic1_ma"], high) if worst <= target else (low, plan["ic1_ma"])
        plan["ic1_ma"] = round(min(low, q1.get("ic_most_ma", math.inf)), 3)
        plan["rl_ohm"] = load_resistor(plan, choices, corners)
    ic1, rl = plan["ic1_ma"], plan["rl_ohm"]

    # the sink from what the supply row leaves at the fast corner and 85 C, with each start-up's RU at 2.5 V
    sink_fast, q1_fast = plan["sink_law"]["fast", 85.0], plan["q1_law"]["fast", 85.0]
    cores = 2 if "sink_core" in choices else 1
    load = {"ic1": ic1, "replica": q1["replica"], "i_core": i_core, "cores": cores, "ru_ohm": core["ru_ohm"],
            "sink_core": plan["sink_core_ma"]}
    budget = [(sink_allowance(rows["idd"] - choices["margins"]["idd_ma"], load, q1_fast, law["fast", 85.0],
                              core_law["fast", 85.0], sink_fast, plan["gain"] * plan.get("gain_law", {}).get(
                                  ("fast", 85.0), 1), 2.5), ("fast", 85.0, corners["fast"]))]
    plan["idd_offset_ma"] = idd_offset_ma

    # and, where the attempt budgets it, from what the row leaves at the crossing of slow transistors and fast
    # passives, at both supplies and both temperature ends
    crossing = choices["margins"].get("idd_crossing_ma")
    if crossing is not None:
        supplies = (min(corners.values()), max(corners.values()))
        law_x = {key: value / i_core for key, value in crossing_currents(core, write_netlists, supplies).items()}
        core_x = law_x
        if "sink_core" in choices:
            core_x = {key: value / plan["sink_core_ma"] for key, value in
                      crossing_currents({**core, **choices["sink_core"]}, write_netlists, supplies).items()}
        gain_x = {key: 1.0 for key in law_x}
        if out.get("ref_rhigh_ohm"):
            gain_x = {(temp, vdd): mirror_gain(out, write_netlists, CROSSING_SECTIONS, temp) / plan["gain"]
                      for temp, vdd in law_x}
        sink_law_x = {key: ((1 - ptat) * core_x[key] + ptat * law_x[key]) * gain_x[key] for key in law_x}
        plan.update(crossing_law=law_x, crossing_sink_law=sink_law_x)
        for (temp, vdd), law_here in law_x.items():
            q1_here = (1 - share) * law_here + share * core_x[temp, vdd]
            budget.append((sink_allowance(rows["idd"] - crossing - idd_offset_ma, load, q1_here, law_here,
                                          core_x[temp, vdd], sink_law_x[temp, vdd],
                                          plan["gain"] * gain_x[temp, vdd], vdd), (CROSSING, temp, vdd)))
    sink, plan["sink_bound"] = least_allowance(budget)
    sink_ref = round(sink / plan["gain"], 4)

    # RL again with the sink's own current, whose emitter drop the devices' rule counts. The attempts with the
    # node rule (sink_least_v) kept the RL found with the 2.5 mA stand-in above, and their records stand so.
    if "sink_vce_least_v" in out:
        plan.update(sink_ma=sink_ref * plan["gain"], sink_ref_ma=sink_ref)
        rl = load_resistor(plan, choices, corners)

    # Rc2: Q2's VCE is Ic1 RL + VBE2 - I2 (Rc2 - R2E), highest at the fast corner and 85 C
    vbe2 = device.npn(out["nx"], sink * sink_fast * 1e-3, 1.3, corner="fast", temp=85.0).vbe
    vce2 = rows["vce"] - choices["margins"]["vce_v"]
    if out["pulldown"]:
        need = (ic1 * q1_fast * 1e-3 * rl + vbe2 - vce2) / (sink * sink_fast * 1e-3)
        rc2 = max(out["rc2_least_ohm"], math.ceil((need + out["r2e_ohm"]) / 10) * 10)
    else:
        # a plain follower has no Rc2 to take Q2's VCE down, so RL gives way
        rc2 = 0
        rl = min(rl, math.floor((vce2 - vbe2 - sink * sink_fast * 1e-3 * out["r2e_ohm"]) / (ic1 * q1_fast * 1e-3) / 10)
                 * 10)
    plan.update(ic1_ma=ic1, rl_ohm=float(rl), rc2_ohm=float(rc2), sink_ma=sink_ref * plan["gain"], sink_ref_ma=sink_ref)

    # the least RL that holds S21 at its worst point (6 GHz, slow, 85 C) above the row and its margin; a larger
    # RL lowers RL's noise and raises the gain, so RL stays at the headroom's value when that is larger
    # where even the headroom's RL falls short, the attempt is still written, its shortfall printed, and the
    # specification's S21 row judges it
    target = rows["s21"] + choices["margins"]["s21_db"]
    reached = s21_least_db(plan, corners)
    if reached < target:
        plan.update(rl_ohm=float(rl), rl_s21_ohm=None, s21_short=(reached, target))
        return plan
    low, high = 50.0, plan["rl_ohm"]
    while high - low > 10:
        plan["rl_ohm"] = (low + high) / 2
        low, high = (low, plan["rl_ohm"]) if s21_least_db(plan, corners) >= target else (plan["rl_ohm"], high)
    plan.update(rl_ohm=float(rl), rl_s21_ohm=float(math.ceil(high / 10) * 10))
    return plan


def sink_allowance(budget_ma, load, q1_law, law, core_law, sink_law, gain, vdd):
    """The sink's current in mA at tt and 27 C that a supply of budget_ma leaves at one point of the laws. Q1 draws
    its current and its replica's, each core 2.25 times its own current with its start-up (law for Q1's core,
    core_law for the sink's), each start-up's RU VDD over RU, and the sink's reference its output current over the
    sink's gain at the point. load holds ic1 and the sink core's current (sink_core) in mA, replica, i_core, cores
    and ru_ohm."""
    first = ((load["ic1"] + load["ic1"] / load["replica"]) * q1_law + 2.25 * load["i_core"] * law
             + load["cores"] * vdd / load["ru_ohm"] * 1e3)
    left = budget_ma - first - 2.25 * load["sink_core"] * core_law
    return left / sink_law * gain / (gain + 1)


def mirror_gain(out, write_netlists, sections, temp, ref_ma=0.08, vce=0.8):
    """The sink's gain with its own reference (ref_rhigh_ohm): the current of its output devices over the
    reference's, from the reference QRS on its rppd and rhigh, fed ref_ma through RISO, and one output device of
    the hbt_mirror's size at vce, times the output devices' count."""
    mirror = params.hbt_mirror(params.load(params.PARAMS))
    block = lna_devices.follower({"follower": {**out, "pulldown": False}}, mirror)
    kept = {device.name: device for device in block.devices if device.name in ("RISO", "QRS", "RRS", "RHS")}
    if len(kept) != 4:
        raise SizingError("the follower has no reference of its own to measure the sink's gain on")
    unit = [lna_devices.npn("QU", "cu", "sb", "eu", mirror.nx),
            lna_devices.Device("RU", "rppd", ("eu", "VSS", "VSS"), {"w_um": mirror.w_um, "l_um": mirror.l_um})]
    lines = [write_netlists.spice_line(part).replace(" VSS", " 0") for part in [*kept.values(), *unit]]
    deck = device.kit_header(sections, temp) + [f"IREF 0 iref {ref_ma:g}m", f"VOUT cu 0 {vce:g}", *lines,
                                                 ".control", "set num_threads=1", "op",
                                                 "echo gain_unit $&i(vout)", ".endc", ".end", ""]
    text = device.run_kit_deck(deck)
    found = re.search(r"^gain_unit (\S+)$", text, re.M)
    value = -float(found[1]) / (ref_ma * 1e-3) if found else math.nan
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"the sink's reference gives no gain at {', '.join(sections)}, {temp:g} C:\n{text[-1500:]}")
    return value * sink_units(out)


def least_allowance(budget):
    """The least of [(sink mA, where)], with where it falls."""
    if not budget:
        raise SizingError("no point budgets the sink")
    return min(budget, key=lambda entry: entry[0])


def s21_least_db(plan, corners):
    data = devices(plan, "slow", 85.0, corners["slow"])
    return min(20 * math.log10(abs(model.s_parameters(model_values(plan), data, f)[1])) for f in BAND)


def parameters(plan, choices):
    """cells/lna.toml's values."""
    q1, out, core, bypass = choices["q1"], choices["follower"], choices["core"], choices["bypass"]
    sink_core = choices.get("sink_core", {})
    if sink_core.get("kind") == "threshold":
        sink_values = {"i_ua": round(plan["sink_core_ma"] * 1e3, 3), "kind": "threshold",
                       **{name: sink_core[name] for name in ("rp_ohm", "rd1_ohm", "nmos_w_um", "nmos_l_um")}}
    else:
        sink_values = {"i_ua": round(plan["sink_core_ma"] * 1e3, 3), "rp_ohm": sink_core.get("rp_ohm"),
                       "rp_rsil_ohm": sink_core.get("rp_rsil_ohm")}
    return {
        "q1": {"ic_ma": plan["ic1_ma"], "replica": q1["replica"], "mirror_scale": plan.get("q1_scale", 1.0),
               "re_ohm": q1["re_ohm"], "rdeg_ohm": q1["rdeg_ohm"],
               "cdeg_pf": q1["cdeg_pf"], "rl_ohm": plan["rl_ohm"], "cin_pf": q1["cin_pf"], "cb_pf": q1["cb_pf"],
               "rbb_ohm": q1["rbb_ohm"], **({"threshold_share": q1["threshold_share"]} if q1["threshold_share"]
                                           else {})},
        "follower": {"nx": out["nx"], "pulldown": out["pulldown"], "r2e_ohm": out["r2e_ohm"],
                     **({"rc2_ohm": plan["rc2_ohm"], "cpd_pf": out["cpd_pf"]} if out["pulldown"] else {}),
                     **{name: out[name] for name in ("ptat_share", "ref_rhigh_ohm") if out.get(name)},
                     "cout_pf": out["cout_pf"], "sink_ref_ma": plan["sink_ref_ma"],
                     "mirror_scale": plan.get("sink_scale", 1.0), "riso_ohm": out["riso_ohm"],
                     "sdrop_ohm": out["sdrop_ohm"], "cref_pf": out["cref_pf"]},
        "core": {"i_ua": round(plan["i_core_ma"] * 1e3, 3), **{k: core[k] for k in params.LNA_SECTIONS["core"]
                                                                 if k != "i_ua"},
                 **({"pair_units": core["pair_units"]} if core.get("pair_units", 1) != 1 else {})},
        "bypass": {"c_pf": bypass["c_pf"], "r_ohm": bypass["r_ohm"]},
    } | ({"sink_core": sink_values} if "sink_core" in choices else {}) | power_up(choices)


def power_up(choices):
    """The attempt's power-up network as cells/lna.toml's section, or nothing where the attempt has none."""
    if "power_up" not in choices:
        return {}
    missing = [name for name in params.LNA_SECTIONS["power_up"] if name not in choices["power_up"]]
    if missing:
        raise SizingError(f"the attempt's [power_up] needs {', '.join(missing)}")
    return {"power_up": {name: choices["power_up"][name] for name in params.LNA_SECTIONS["power_up"]}}


def write_toml(values, source):
    lines = [f"# generated by ishlay.sizing from {source}; do not edit"]
    for section, table in values.items():
        lines += ["", f"[{section}]"]
        for name, value in table.items():
            if isinstance(value, bool):
                lines.append(f"{name} = {str(value).lower()}")
            else:
                lines.append(f"{name} = {value!r}" if not isinstance(value, float) else f"{name} = {value:.6g}")
    text = "\n".join(lines) + "\n"
    text = re.sub(r"= (\d+)\n", lambda m: f"= {m[1]}\n", text)
    return text


def plan_from(values):
    """A plan at the typical corner and 27 C from the parameters of cells/lna.toml, for the model."""
    q1, out = values["q1"], values["follower"]
    gain = SINK_RATIO
    if out.get("ref_rhigh_ohm"):
        sys.path.insert(0, str(ROOT / "cells"))
        import write_netlists  # noqa: E402

        gain = mirror_gain(out, write_netlists, SECTIONS["tt"], 27.0)
    return {"q1": q1, "follower": out, "law": {("tt", 27.0): 1.0}, "sink_law": {("tt", 27.0): 1.0},
            "q1_law": {("tt", 27.0): 1.0}, "ic1_ma": q1["ic_ma"], "rl_ohm": q1["rl_ohm"],
            "rc2_ohm": out.get("rc2_ohm", 0.0), "sink_ma": out["sink_ref_ma"] * gain, "sink_ref_ma": out["sink_ref_ma"],
            "i_core_ma": values["core"]["i_ua"] * 1e-3}


# BIAS CLOSURE
def drawn_currents(values, write_netlists, primitives, vdd):
    """Q1's and the follower's collector currents in mA of the netlist written from values, at tt and 27 C."""
    array, mirror = params.hbt_array(primitives), params.hbt_mirror(primitives)
    netlist = write_netlists.lna(values, array, mirror)
    deck = device.kit_header(SECTIONS["tt"], 27.0) + [
        netlist, f"vdd vdd 0 {vdd:g}", "xdut rfin rfout vdd 0 lna", "rsource rfin 0 50", "rload rfout 0 50",
        ".control", "set num_threads=1", "op",
        f"let ic1 = {' + '.join(f'@q.xdut.{lna_devices.Q1_PATH}.xq{k}.qnpn13g2[ic]' for k in range(array[0]))}",
        f"let ic2 = @q.xdut.{lna_devices.Q2_PATH}.qnpn13g2[ic]",
        "echo drawn $&ic1 $&ic2", ".endc", ".end", ""]
    text = device.run_kit_deck(deck)
    found = re.search(r"^drawn (\S+) (\S+)$", text, re.M)
    if not found:
        raise SizingError(f"no operating point of the drawn LNA:\n{text[-1500:]}")
    return float(found[1]) * 1e3, float(found[2]) * 1e3


def close_bias(plan, choices, write_netlists, primitives, vdd):
    """Scales the two PMOS mirror outputs so that the drawn netlist carries the planned currents at tt and 27 C.
    The mirrors' drain voltages and finger counts differ from the core's own device, which the ratio of widths
    alone leaves out."""
    for _ in range(2):
        values = parameters(plan, choices)
        ic1, ic2 = drawn_currents(values, write_netlists, primitives, vdd)
        plan["q1_scale"] = round(values["q1"]["mirror_scale"] * plan["ic1_ma"] / ic1, 4)
        plan["sink_scale"] = round(values["follower"]["mirror_scale"] * plan["sink_ma"] / ic2, 4)
    values = parameters(plan, choices)
    plan["drawn_ma"] = drawn_currents(values, write_netlists, primitives, vdd)
    return values
