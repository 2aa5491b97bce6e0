import tomllib
from typing import NamedTuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "cells" / "primitives.toml"


class ParamError(ValueError):
    pass


def load(path=PARAMS):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ParamError(f"parameter file {path} not readable: {err}") from err


def hbt_array(params):
    try:
        section = params["hbt_array"]
        count, nx = section["count"], section["nx"]
    except KeyError as err:
        raise ParamError(f"hbt_array needs {err}") from None
    for name, value, top in (("count", count, 64), ("nx", nx, 10)):
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= top:
            raise ParamError(f"hbt_array {name} must be an integer from 1 to {top}, got {value!r}")
    return count, nx


STRAP_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")


def hbt_straps(params):
    """Highest metal of the hbt_array's stacked base and emitter straps."""
    try:
        top = params["hbt_array"]["strap_top"]
    except KeyError as err:
        raise ParamError(f"hbt_array needs {err}") from None
    if top not in STRAP_METALS:
        raise ParamError(f"hbt_array strap_top must be one of {', '.join(STRAP_METALS)}, got {top!r}")
    return top


class RppdPair(NamedTuple):
    w_um: float
    l_um: float
    segments: int
    tracks: int
    tie_um: float


RPPD_MIN_UM = 0.5  # the kit's Rppd.a, and its rppd_minL
RPPD_MAX_UM = 100.0
GRID_NM = 5  # the kit's drawing grid
TIE_MIN_UM = 0.5  # height of the ptap1 substrate tie
TIE_MAX_UM = 5.0


def rppd_pair(params):
    try:
        section = params["rppd_pair"]
        values = RppdPair(section["segment_w_um"], section["segment_l_um"], section["segments"], section["tracks"],
                          section["tie_height_um"])
    except KeyError as err:
        raise ParamError(f"rppd_pair needs {err}") from None
    for name, value, low, top in (("segment_w_um", values.w_um, RPPD_MIN_UM, RPPD_MAX_UM),
                                  ("segment_l_um", values.l_um, RPPD_MIN_UM, RPPD_MAX_UM),
                                  ("tie_height_um", values.tie_um, TIE_MIN_UM, TIE_MAX_UM)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= top:
            raise ParamError(f"rppd_pair {name} must be a number from {low} to {top}, got {value!r}")
        if abs(value * 1000 / GRID_NM - round(value * 1000 / GRID_NM)) > 1e-6:
            raise ParamError(f"rppd_pair {name} must be a multiple of {GRID_NM} nm, got {value!r}")
    for name, value, top in (("segments", values.segments, 16), ("tracks", values.tracks, 8)):
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= top:
            raise ParamError(f"rppd_pair {name} must be an integer from 1 to {top}, got {value!r}")
    return RppdPair(float(values.w_um), float(values.l_um), values.segments, values.tracks, float(values.tie_um))


def pair_order(segments):
    """Left to right: a dummy, A and B in the repeated order A B B A, and a dummy.

    The centroids of A and B coincide for an even count. For an odd count no order of one row can do that, and
    this one leaves them 1/segments of a pitch apart, the least possible."""
    inner = ["A" if k % 4 in (0, 3) else "B" for k in range(2 * segments)]
    return ["dummy"] + inner + ["dummy"]


def pair_nodes(segments):
    """(resistor, first node, second node) of every segment left to right, a dummy as ("dummy", "VSS", "VSS")."""
    placed = {"A": 0, "B": 0}
    found = []
    for kind in pair_order(segments):
        if kind == "dummy":
            found.append((kind, "VSS", "VSS"))
            continue
        k = placed[kind]
        placed[kind] += 1
        nodes = [f"{kind}1"] + [f"{kind}_{j}" for j in range(1, segments)] + [f"{kind}2"]
        found.append((kind, nodes[k], nodes[k + 1]))
    return found


class HbtMirror(NamedTuple):
    ratio: int
    nx: int
    w_um: float
    l_um: float
    current_ma: float
    margin: float


class MirrorBench(NamedTuple):
    iref_ma: float
    v_low: float
    v_typ: float
    v_high: float


def hbt_mirror(params):
    try:
        section = params["hbt_mirror"]
        values = HbtMirror(section["ratio"], section["unit_nx"], section["resistor_w_um"], section["resistor_l_um"],
                           section["unit_current_ma"], section["current_margin"])
    except KeyError as err:
        raise ParamError(f"hbt_mirror needs {err}") from None
    for name, value, low, top in (("ratio", values.ratio, 2, 40), ("unit_nx", values.nx, 1, 10)):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= top:
            raise ParamError(f"hbt_mirror {name} must be an integer from {low} to {top}, got {value!r}")
    if values.ratio % 2:
        raise ParamError(f"hbt_mirror ratio must be even, so that the reference sits in the middle, got {values.ratio}")
    for name, value in (("resistor_w_um", values.w_um), ("resistor_l_um", values.l_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not RPPD_MIN_UM <= value <= RPPD_MAX_UM:
            raise ParamError(f"hbt_mirror {name} must be a number from {RPPD_MIN_UM} to {RPPD_MAX_UM}, got {value!r}")
        if abs(value * 1000 / GRID_NM - round(value * 1000 / GRID_NM)) > 1e-6:
            raise ParamError(f"hbt_mirror {name} must be a multiple of {GRID_NM} nm, got {value!r}")
    current, margin = values.current_ma, values.margin
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not 0 < current <= 10:
        raise ParamError(f"hbt_mirror unit_current_ma must be a number above 0 and at most 10, got {current!r}")
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 1 <= margin <= 10:
        raise ParamError(f"hbt_mirror current_margin must be a number from 1 to 10, got {margin!r}")
    return HbtMirror(values.ratio, values.nx, float(values.w_um), float(values.l_um), float(values.current_ma),
                     float(values.margin))


def mirror_order(ratio):
    """Left to right: a dummy, half the outputs, the reference, the other half and a dummy."""
    half = ["output"] * (ratio // 2)
    return ["dummy"] + half + ["reference"] + half + ["dummy"]


def mirror_bench(params):
    try:
        section = params["mirror_bench"]
        values = MirrorBench(section["iref_ma"], section["v_low"], section["v_typ"], section["v_high"])
    except KeyError as err:
        raise ParamError(f"mirror_bench needs {err}") from None
    for name, value in zip(MirrorBench._fields, values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= 5:
            raise ParamError(f"mirror_bench {name} must be a number above 0 and at most 5, got {value!r}")
    if not values.v_low < values.v_typ < values.v_high:
        raise ParamError("mirror_bench needs v_low < v_typ < v_high")
    return MirrorBench(*(float(v) for v in values))


class CmimArray(NamedTuple):
    rows: int
    columns: int
    w_um: float
    l_um: float
    strap_um: float
    tie_um: float


MIM_MIN_UM = 1.14  # the kit's MIM.a and cmim_minLW
MIM_MIN_UM2 = 1.3  # MIM.f, the least MIM area of one device
MIM_MAX_UM2 = 5625.0  # MIM.g, the largest
MIM_CHIP_UM2 = 174800.0  # MIM.gR, the MIM area recommended for a whole chip
TOPMETAL1_MIN_UM = 1.64  # TM1.a


def cmim_array(params):
    try:
        section = params["cmim_array"]
        values = CmimArray(section["rows"], section["columns"], section["unit_w_um"], section["unit_l_um"],
                           section["strap_um"], section["tie_height_um"])
    except KeyError as err:
        raise ParamError(f"cmim_array needs {err}") from None
    for name, value in (("rows", values.rows), ("columns", values.columns)):
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= 16:
            raise ParamError(f"cmim_array {name} must be an integer from 1 to 16, got {value!r}")
    for name, value, low, top, step in (("unit_w_um", values.w_um, MIM_MIN_UM, 75.0, GRID_NM),
                                        ("unit_l_um", values.l_um, MIM_MIN_UM, 75.0, GRID_NM),
                                        ("strap_um", values.strap_um, TOPMETAL1_MIN_UM, 75.0, 2 * GRID_NM),
                                        ("tie_height_um", values.tie_um, TIE_MIN_UM, TIE_MAX_UM, GRID_NM)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= top:
            raise ParamError(f"cmim_array {name} must be a number from {low} to {top}, got {value!r}")
        if abs(value * 1000 / step - round(value * 1000 / step)) > 1e-6:
            raise ParamError(f"cmim_array {name} must be a multiple of {step} nm, got {value!r}")
    area = values.w_um * values.l_um
    if not MIM_MIN_UM2 <= area <= MIM_MAX_UM2:
        raise ParamError(f"cmim_array unit of {area:g} um2 lies outside the kit's {MIM_MIN_UM2:g} to "
                         f"{MIM_MAX_UM2:g} um2 for one MIM device")
    if values.rows * values.columns * area > MIM_CHIP_UM2:
        raise ParamError(f"cmim_array holds {values.rows * values.columns * area:g} um2 of MIM, more than the "
                         f"{MIM_CHIP_UM2:g} um2 that the kit recommends for a chip")
    if values.strap_um > min(values.w_um, values.l_um):
        raise ParamError(f"cmim_array strap_um of {values.strap_um!r} is wider than the unit")
    return CmimArray(values.rows, values.columns, float(values.w_um), float(values.l_um), float(values.strap_um),
                     float(values.tie_um))


class ShieldedStrip(NamedTuple):
    length_um: float
    signal_um: float
    gap_um: float
    side_um: float
    overlap_um: float


STRIP_MAX_UM = 5000.0
LINE_GRID_NM = 10  # a width whose half lies on the drawing grid


def shielded_strip(params):
    try:
        section = params["shielded_strip"]
        values = ShieldedStrip(section["length_um"], section["signal_width_um"], section["gap_um"],
                               section["side_width_um"], section["shield_overlap_um"])
    except KeyError as err:
        raise ParamError(f"shielded_strip needs {err}") from None
    for name, value, grid, low in (("length_um", values.length_um, GRID_NM, 10.0),
                                   ("signal_width_um", values.signal_um, LINE_GRID_NM, 0.1),
                                   ("gap_um", values.gap_um, LINE_GRID_NM, 0.1),
                                   ("side_width_um", values.side_um, LINE_GRID_NM, 0.1),
                                   ("shield_overlap_um", values.overlap_um, GRID_NM, 0.0)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= STRIP_MAX_UM:
            raise ParamError(f"shielded_strip {name} must be a number from {low} to {STRIP_MAX_UM}, got {value!r}")
        if abs(value * 1000 / grid - round(value * 1000 / grid)) > 1e-6:
            raise ParamError(f"shielded_strip {name} must be a multiple of {grid} nm, got {value!r}")
    return ShieldedStrip(*(float(v) for v in values))


LNA_PARAMS = ROOT / "cells" / "lna.toml"
LNA_SECTIONS = {
    "q1": ("ic_ma", "replica", "mirror_scale", "re_ohm", "rdeg_ohm", "cdeg_pf", "rl_ohm", "cin_pf", "cb_pf",
           "rbb_ohm"),
    "follower": ("nx", "pulldown", "r2e_ohm", "rc2_ohm", "cpd_pf", "cout_pf", "sink_ref_ma", "mirror_scale",
                 "riso_ohm", "sdrop_ohm", "cref_pf"),
    "core": ("i_ua", "rp_ohm", "rp_rsil_ohm", "rd1_ohm", "rd2_ohm", "pmos_w_um", "pmos_l_um", "rs1_ohm", "rs2_ohm",
             "ru_ohm"),
    "bypass": ("c_pf", "r_ohm"),
    "sink_core": ("i_ua", "rp_ohm", "rp_rsil_ohm"),
    # the power-up network: MIM from each core's PMOS gate line to VSS, MIM from the lagging drains to VDD, and
    # the precharge follower of Q1's base line with its divider's ratio and total resistance (LNA notes, Start-up)
    "power_up": ("gate_pf", "gate_sink_pf", "drain_pf", "precharge_ratio", "precharge_ohm"),
}
# the sink's own core, with a law of its own, else the sink copies the core; the power-up network, else none
LNA_OPTIONAL = ("sink_core", "power_up")
# no rsil part in RP; Q1 on the PTAT core alone; no Cdeg; a part of the power-up network left out
LNA_ZERO = ("rp_rsil_ohm", "threshold_share", "cdeg_pf", "gate_pf", "gate_sink_pf", "drain_pf", "precharge_ratio",
            "precharge_ohm")
# a core whose current is an lv NMOS's Vgs over an rppd RP, in place of the delta-VBE core's RP entries
THRESHOLD_CORE = ("i_ua", "kind", "rp_ohm", "rd1_ohm", "nmos_w_um", "nmos_l_um")
# Q1's share of its replica current taken from a threshold core, the sink's reference share taken from Q1's core,
# the rhigh of the sink's own reference and the delta-VBE pair's repeats, which may be absent
LNA_EXTRA = {("q1", "threshold_share"), ("follower", "ptat_share"), ("follower", "ref_rhigh_ohm"),
             ("core", "pair_units")}
LNA_INTEGERS = {("q1", "replica"): (1, 64), ("follower", "nx"): (1, 10), ("core", "pair_units"): (1, 4)}
# the active pull-down's parts, which a plain follower (pulldown = false) leaves out
LNA_PULLDOWN = ("rc2_ohm", "cpd_pf")


def lna(params):
    """The LNA's parameters as {section: {name: value}}, every value a positive number (rp_rsil_ohm may be zero),
    the counts integers and pulldown a boolean. With pulldown = false the follower has no Rc2 and no CPD, and their
    entries must be absent. The section [sink_core] may be absent, and of kind threshold it has an NMOS in place of
    the rsil part. Q1's threshold_share, from 0 to 1, may be absent."""
    values = {}
    unknown = sorted(set(params) - set(LNA_SECTIONS))
    if unknown:
        raise ParamError(f"lna has the unknown section {', '.join(unknown)}")
    for section, names in LNA_SECTIONS.items():
        if section in LNA_OPTIONAL and section not in params:
            continue
        try:
            table = params[section]
        except KeyError:
            raise ParamError(f"lna needs the section [{section}]") from None
        if section == "sink_core" and "kind" in table:
            if table["kind"] not in ("delta_vbe", "threshold"):
                raise ParamError(f"lna [sink_core] kind must be delta_vbe or threshold, got {table['kind']!r}")
            names = THRESHOLD_CORE if table["kind"] == "threshold" else names + ("kind",)
        names = names + tuple(name for key, name in sorted(LNA_EXTRA) if key == section and name in table)
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise ParamError(f"lna [{section}] has unknown {', '.join(unknown)}")
        values[section] = {}
        plain = section == "follower" and table.get("pulldown") is False
        for name in names:
            if plain and name in LNA_PULLDOWN:
                if name in table:
                    raise ParamError(f"lna [{section}] {name} belongs to the active pull-down, which pulldown = false "
                                     f"leaves out")
                continue
            if name not in table:
                raise ParamError(f"lna [{section}] needs {name}")
            value = table[name]
            if name == "kind":
                pass
            elif name in ("threshold_share", "ptat_share"):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1:
                    raise ParamError(f"lna [{section}] {name} must be a number from 0 to 1, got {value!r}")
            elif name == "pulldown":
                if not isinstance(value, bool):
                    raise ParamError(f"lna [{section}] pulldown must be true or false, got {value!r}")
            elif (section, name) in LNA_INTEGERS:
                low, top = LNA_INTEGERS[section, name]
                if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= top:
                    raise ParamError(f"lna [{section}] {name} must be an integer from {low} to {top}, got {value!r}")
            elif name == "precharge_ratio":
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1:
                    raise ParamError(f"lna [{section}] precharge_ratio must be a number from 0 up to 1, got {value!r}")
            elif name in LNA_ZERO:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                    raise ParamError(f"lna [{section}] {name} must be zero or a positive number, got {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ParamError(f"lna [{section}] {name} must be a positive number, got {value!r}")
            values[section][name] = value
    power_up = values.get("power_up", {})
    if power_up and bool(power_up["precharge_ratio"]) != bool(power_up["precharge_ohm"]):
        raise ParamError("lna [power_up] precharge_ratio and precharge_ohm must both be zero or both be set")
    return values
