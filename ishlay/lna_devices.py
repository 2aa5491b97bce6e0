"""Every device of the LNA with its size, grouped in the blocks that the layout draws, from cells/lna.toml.

The netlist writer (cells/write_netlists.py) and the layout generator both call blocks(); no other code works out
a device size, so a change here reaches both views."""
import math
from dataclasses import dataclass, field

from ishlay import params, rppd

NPN_LE_UM, NPN_WE_UM = 0.9, 0.07
GRID_UM = params.GRID_NM / 1000
MIM_UNIT_UM = 29.0  # largest side of one cap_cmim unit, the cmim_array's unit
MIM_FF_UM2 = 1.5    # the kit's typical cap_carea, for the unit count
FINGER_UM = 4.0     # widest finger of a PMOS mirror device
KIT_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos", "npn13G2", "rppd", "rsil", "rhigh", "cap_cmim")
RHIGH_W_UM = 6.0  # the sink reference's rhigh, wide for its matching
PRIMITIVES = ("hbt_array", "hbt_mirror")  # the project's own cells, placed whole

# The instances of the top cell and of its blocks that benches and the sizing read currents from.
Q1_PATH = "xstage.xq1"        # Q1's hbt_array
Q2_PATH = "xfollower.xq2"     # the follower
SINK_PATH = "xfollower.xsink"  # the sink's hbt_mirror
BIAS_PATH = "xbias"


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One instance: its name without the X, the kit model or primitive it places, its nodes in that model's pin
    order, and its size (w_um, l_um, ng for a MOS; nx for an npn13G2; w_um, l_um for a resistor or a MIM unit)."""
    name: str
    model: str
    nodes: tuple
    size: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Block:
    """A subcircuit of the LNA: its name, ports, devices and, for a capacitor array, its rows and columns."""
    name: str
    ports: tuple
    devices: tuple
    about: str
    rows: int = 0
    columns: int = 0


# DEVICES
def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


def npn(name, c, b, e, nx):
    return Device(name, "npn13G2", (c, b, e, "VSS"), {"nx": nx})


def resistor(name, first, second, ohm, w_um):
    return Device(name, "rppd", (first, second, "VSS"), {"w_um": w_um, "l_um": rppd.length_um(ohm, w_um)})


def rsil(name, first, second, ohm, w_um):
    return Device(name, "rsil", (first, second, "VSS"), {"w_um": w_um, "l_um": rppd.rsil_length_um(ohm, w_um)})


def rhigh(name, first, second, ohm, w_um):
    return Device(name, "rhigh", (first, second, "VSS"), {"w_um": w_um, "l_um": rppd.rhigh_length_um(ohm, w_um)})


def nmos(name, drain, gate, w_um, l_um):
    return Device(name, "sg13_lv_nmos", (drain, gate, "VSS", "VSS"), {"w_um": w_um, "l_um": l_um, "ng": 1})


def pmos(name, drain, ratio, core, gate):
    """A PMOS of a core's mirror, ratio times the core's device, its gate on that core's mirror line. Its fingers
    are at most FINGER_UM wide, each on the grid."""
    w = core["pmos_w_um"] * ratio
    fingers = max(1, round(w / FINGER_UM))
    w = round(fingers * snap(w / fingers), 3)
    return Device(name, "sg13_lv_pmos", (drain, gate, "VDD", "VDD"),
                  {"w_um": w, "l_um": core["pmos_l_um"], "ng": fingers})


def mim_units(pf):
    """(count, side in um) of equal square cap_cmim units, at most MIM_UNIT_UM a side, that make pf."""
    area = pf * 1000 / MIM_FF_UM2
    count = max(1, math.ceil(area / MIM_UNIT_UM ** 2 - 1e-9))
    side = round((area / count) ** 0.5 / GRID_UM) * GRID_UM
    return count, round(side, 3)


def capacitor(name, top, bottom, pf):
    """Equal cap_cmim units in parallel, top plate first."""
    count, side = mim_units(pf)
    return [Device(f"{name}{k}", "cap_cmim", (top, bottom), {"w_um": side, "l_um": side}) for k in range(count)]


def grid_of(count):
    """(rows, columns) of an array of count units, as square as count allows with every place filled."""
    columns = next(c for c in range(math.isqrt(count), count + 1) if c and count % c == 0 and c * c >= count)
    return count // columns, columns


# BIAS CORES
def bias_core(core, tag=""):
    """One bias core of the kind that core names; tag names its devices and nodes apart from another core's."""
    if core.get("kind", "delta_vbe") == "threshold":
        return threshold_core(core, tag)
    return delta_vbe_core(core, tag)


def delta_vbe_core(core, tag=""):
    # A delta-VBE core sets its current over RP, proportional to absolute temperature where RP is rppd alone. An
    # rsil part of RP, whose resistance rises about 3100 ppm/K, flattens that law.
    # Drop resistors keep every lv PMOS inside its 1.6 V window and the core's HBTs below 1.5 V of VCE.
    # QA is one device of 2 emitters and QB three of 8, an emitter ratio of 12, so that a millivolt of the pair's
    # mismatch moves the current by 1.2 % and not the 2 % of a ratio of 8. pair_units repeats both, which divides
    # the pair's VBE mismatch by its square root.
    t = tag
    devices = [pmos(f"MP1{t}", f"pg{t}", 1, core, f"pg{t}"), resistor(f"RD1{t}", f"pg{t}", f"cb{t}", core["rd1_ohm"], 1)]
    units = core.get("pair_units", 1)
    devices += [npn(f"QB{k}{t}", f"cb{t}", f"ca{t}", f"pe{t}", 8) for k in range(3 * units)]
    if core.get("rp_rsil_ohm", 0):
        devices += [rsil(f"RT{t}", f"pe{t}", f"px{t}", core["rp_rsil_ohm"], 2),
                    resistor(f"RP{t}", f"px{t}", "VSS", core["rp_ohm"], 2)]
    else:
        devices += [resistor(f"RP{t}", f"pe{t}", "VSS", core["rp_ohm"], 2)]
    devices += [pmos(f"MP2{t}", f"d2{t}", 1, core, f"pg{t}"), resistor(f"RD2{t}", f"d2{t}", f"ca{t}", core["rd2_ohm"], 1),
                *(npn(f"QA{k or ''}{t}", f"ca{t}", f"ca{t}", "VSS", 2) for k in range(units))]
    # QS draws the mirror line down into the core's diode while the core is off
    return devices + start_up(core, tag, f"pg{t}", f"ca{t}")


def threshold_core(core, tag=""):
    """A core whose current is an lv NMOS's Vgs over RP. The NMOS threshold and rppd move alike with the process
    corner, so the current holds its value over the corners far better than a delta-VBE core's."""
    # MN holds RP's top at its own Vgs, and QF, driven from MN's drain, feeds RP from the mirror's diode MP1. More
    # current raises MN's gate, which pulls QF's base down, so the loop holds I = Vgs / RP.
    # RD2 keeps MP2 inside its 1.6 V window when MN's drain is low, at the fast corner and 85 C.
    t = tag
    devices = [pmos(f"MP1{t}", f"pg{t}", 1, core, f"pg{t}"), resistor(f"RD1{t}", f"pg{t}", f"cf{t}", core["rd1_ohm"], 1),
               npn(f"QF{t}", f"cf{t}", f"nb{t}", f"pe{t}", 1), resistor(f"RP{t}", f"pe{t}", "VSS", core["rp_ohm"], 1),
               nmos(f"MN{t}", f"nb{t}", f"pe{t}", core["nmos_w_um"], core["nmos_l_um"]),
               pmos(f"MP2{t}", f"d2{t}", 1, core, f"pg{t}"), resistor(f"RD2{t}", f"d2{t}", f"nb{t}", core["rd2_ohm"], 1)]
    # QS sits beside QF and draws the mirror's current through RD1 into RP's top. Its collector on RD1's lower
    # end keeps its VCE to QF's, where the mirror line itself would give it 1.58 V at the fast corner and 85 C.
    return devices + start_up(core, tag, f"cf{t}", f"pe{t}")


def start_up(core, tag, collector, emitter):
    """A core's start-up. RU pulls QS's base up until the core's current shows on the sense resistors RS1 and
    RS2, where MNK turns QS off again; QS's collector and emitter are the core's own nodes."""
    t = tag
    return [pmos(f"MP3{t}", f"sd{t}", 0.25, core, f"pg{t}"),
            resistor(f"RS1{t}", f"sd{t}", f"st{t}", core["rs1_ohm"], 0.5),
            resistor(f"RS2{t}", f"st{t}", "VSS", core["rs2_ohm"], 0.5),
            resistor(f"RU{t}", "VDD", f"su{t}", core["ru_ohm"], 0.5),
            nmos(f"MNK{t}", f"su{t}", f"st{t}", 4, 1),
            npn(f"QS{t}", collector, f"su{t}", emitter, 1)]


def sink_core(values):
    """The sink's own core where the LNA has one ([sink_core], a law of its own), else None: the core's device
    sizes with the sink core's RP."""
    if "sink_core" not in values:
        return None
    return {**values["core"], **values["sink_core"]}


def power_up(values, sink, placed):
    """The power-up network (LNA notes, section Start-up): during a fast VDD ramp the MIM from each PMOS gate line
    to VSS holds the line below VDD, so that every mirror conducts while the supply rises and its drain follows;
    MIM from VDD to the threshold core's MN feed and to both sense drains lift them against the charge that the
    PMOS channels draw as they turn on; and QPB, an emitter follower from a divider of VDD, charges Cb while
    MPR's current alone would leave Q1's base line near 0 V. QPB is off at the operating point, where Q1's base
    line sits above the divider's tap."""
    table = values.get("power_up")
    if not table:
        return []
    devices = []
    if table["gate_pf"]:
        devices += capacitor("CPG", "pg", "VSS", table["gate_pf"])
    if table["gate_sink_pf"] and sink:
        devices += capacitor("CPGS", "pgS", "VSS", table["gate_sink_pf"])
    if table["drain_pf"]:
        # each core's sense drain, where the core has a start-up, and a threshold core's MN feed
        lagging = ["sd"] + (["d2S", "sdS"] if sink and sink.get("kind") == "threshold" else ["sdS"] if sink else [])
        nodes = {node for device in placed for node in device.nodes}
        for node in (node for node in lagging if node in nodes):
            devices += capacitor(f"CV{node.upper()}", node, "VDD", table["drain_pf"])
    if table["precharge_ratio"]:
        total, ratio = table["precharge_ohm"], table["precharge_ratio"]
        devices += [resistor("RPB1", "VDD", "pb", total * (1 - ratio), 0.5),
                    resistor("RPB2", "pb", "VSS", total * ratio, 0.5), npn("QPB", "VDD", "pb", "BASE", 1)]
    return devices


# BLOCKS
def bias(values):
    """lna_bias: both cores with their start-ups, the PMOS mirrors, Q1's replica leg and the power-up network.
    BASE is Q1's base line behind RBB and SREF the sink's reference current out of MPS."""
    q1, out, core = values["q1"], values["follower"], values["core"]
    i_core = core["i_ua"] * 1e-3  # mA
    devices = bias_core(core)
    sink = sink_core(values)
    if sink:
        devices += bias_core(sink, "S")

    # Q1'S REPLICA
    # A threshold share of Q1's replica current comes from the sink's threshold core through MPRT, so that Q1's
    # current mixes the PTAT law with a law that does not follow the resistor corner.
    replica = q1["ic_ma"] / q1["replica"]
    share = q1.get("threshold_share", 0.0)
    if share and not (sink and sink.get("kind") == "threshold"):
        raise params.ParamError("lna [q1] threshold_share needs a [sink_core] of kind threshold")
    if share < 1:
        devices += [pmos("MPR", "rb", replica * (1 - share) / i_core * q1["mirror_scale"], core, "pg")]
    if share:
        devices += [pmos("MPRT", "rb", replica * share / (sink["i_ua"] * 1e-3) * q1["mirror_scale"], sink, "pgS")]
    devices += [npn("QR", "rb", "rb", "er", 1), resistor("RER", "er", "VSS", q1["re_ohm"] * q1["replica"], 1),
                resistor("RBB", "rb", "BASE", q1["rbb_ohm"], 1)]

    # THE SINK'S REFERENCE
    # A PTAT share of it comes from Q1's core through MPSP. The sink's own reference then makes the law follow
    # the resistor corner no more (see follower).
    ptat = out.get("ptat_share", 0.0)
    if ptat and not sink:
        raise params.ParamError("lna [follower] ptat_share needs a [sink_core]")
    if ptat:
        devices += [pmos("MPSP", "SREF", out["sink_ref_ma"] * ptat / i_core * out["mirror_scale"], core, "pg")]
    if sink and ptat < 1:
        devices += [pmos("MPS", "SREF", out["sink_ref_ma"] * (1 - ptat) / (sink["i_ua"] * 1e-3) * out["mirror_scale"],
                         sink, "pgS")]
    if not sink:
        devices += [pmos("MPS", "SREF", out["sink_ref_ma"] / i_core * out["mirror_scale"], core, "pg")]
    devices += power_up(values, sink, devices)
    return Block("lna_bias", ("BASE", "SREF", "VDD", "VSS"), tuple(devices),
                 "both bias cores with their start-ups, the PMOS mirrors, Q1's replica leg and the power-up network")


def stage(values, array):
    """lna_q1: Q1's hbt_array, RE, Rdeg with Cdeg, and RL. X1 is Rdeg's outer end, where Cin lands."""
    q1 = values["q1"]
    devices = [Device("Q1", "hbt_array", ("C1", "BASE", "e1", "VSS"), {"count": array[0], "nx": array[1]}),
               resistor("RE", "e1", "VSS", q1["re_ohm"], 2), resistor("RDEG", "e1", "X1", q1["rdeg_ohm"], 20)]
    if q1["cdeg_pf"]:
        devices += capacitor("CDEG", "e1", "X1", q1["cdeg_pf"])
    devices += [resistor("RL", "VDD", "C1", q1["rl_ohm"], 2)]
    return Block("lna_q1", ("BASE", "X1", "C1", "VDD", "VSS"), tuple(devices), "Q1, RE, Rdeg with Cdeg, and RL")


def follower(values, mirror):
    """lna_follower: Q2 with R2E and Rc2, the sink's hbt_mirror with CPD, CREF, RISO and RSD, and the sink's own
    reference where the follower has ref_rhigh_ohm. C1 is Q2's base, SREF the sink's reference current in and OUT
    the follower's output, where Cout lands."""
    out = values["follower"]
    # RC2's anti-phase signal reaches the sink's base line through CPD, so the sink lets go as the output rises.
    # A plain follower (pulldown = false) has its collector on VDD and the sink's base on its reference alone.
    if out["pulldown"]:
        devices = [npn("Q2", "c2", "C1", "e2a", out["nx"]), resistor("R2E", "e2a", "OUT", out["r2e_ohm"], 20),
                   resistor("RC2", "VDD", "c2", out["rc2_ohm"], 10)]
        devices += capacitor("CPD", "c2", "sb", out["cpd_pf"])
    else:
        devices = [npn("Q2", "VDD", "C1", "e2a", out["nx"]), resistor("R2E", "e2a", "OUT", out["r2e_ohm"], 20)]
    devices += [resistor("RSD", "SREF", "iref", out["sdrop_ohm"], 1), resistor("RISO", "iref", "sb", out["riso_ohm"], 1)]
    if out.get("ref_rhigh_ohm"):
        # The sink's own reference QRS has rhigh in series with a mirror unit's rppd, and the hbt_mirror's
        # reference joins its outputs. rhigh moves about 2.5 times as far as rppd with the resistor corner, so the
        # mirror's gain rises with the sheet resistance that divides the cores' voltages.
        devices += [Device("SINK", "hbt_mirror", ("OUT", "OUT", "sb", "VSS"), {"ratio": mirror.ratio}),
                    npn("QRS", "iref", "sb", "ers", mirror.nx),
                    Device("RRS", "rppd", ("ers", "ehs", "VSS"), {"w_um": mirror.w_um, "l_um": mirror.l_um}),
                    rhigh("RHS", "ehs", "VSS", out["ref_rhigh_ohm"], RHIGH_W_UM)]
    else:
        devices += [Device("SINK", "hbt_mirror", ("iref", "OUT", "sb", "VSS"), {"ratio": mirror.ratio})]
    devices += capacitor("CREF", "iref", "VSS", out["cref_pf"])
    own = ", its own reference QRS with RRS and RHS" if out.get("ref_rhigh_ohm") else ""
    return Block("lna_follower", ("C1", "SREF", "OUT", "VDD", "VSS"), tuple(devices),
                 f"Q2, R2E, Rc2, the sink (hbt_mirror){own}, CPD, CREF, RISO and RSD")


def array_block(name, pf, about):
    """A capacitor array of equal cap_cmim units between TOP and BOT; VSS is the substrate tie alone."""
    units = capacitor("C", "TOP", "BOT", pf)
    rows, columns = grid_of(len(units))
    return Block(name, ("TOP", "BOT", "VSS"), tuple(units), about, rows, columns)


def bypass(values):
    """lna_bypass: the supply bypass, an array from VDD damped by RBYP to VSS."""
    table = values["bypass"]
    units = capacitor("CBYP", "VDD", "yb", table["c_pf"])
    rows, columns = grid_of(len(units))
    return Block("lna_bypass", ("VDD", "VSS"), tuple(units + [resistor("RBYP", "yb", "VSS", table["r_ohm"], 80)]),
                 "the damped supply bypass", rows, columns)


def blocks(values, array, mirror):
    """The LNA's blocks in the order of the netlist."""
    q1, out = values["q1"], values["follower"]
    return [bias(values), stage(values, array), follower(values, mirror),
            array_block("lna_cin", q1["cin_pf"], "Cin, from Rdeg's outer end (top plate) to RFIN"),
            array_block("lna_cb", q1["cb_pf"], "Cb, from Q1's base line (top plate) to VSS"),
            array_block("lna_cout", out["cout_pf"], "Cout, from the follower's output (top plate) to RFOUT"),
            bypass(values)]


# The top cell: each block's instance and the top nets on its ports.
TOP_PORTS = ("RFIN", "RFOUT", "VDD", "VSS")
TOP = (("XBIAS", "lna_bias", ("b1", "sr", "VDD", "VSS")),
       ("XSTAGE", "lna_q1", ("b1", "x1", "c1", "VDD", "VSS")),
       ("XFOLLOWER", "lna_follower", ("c1", "sr", "e2", "VDD", "VSS")),
       ("XCIN", "lna_cin", ("x1", "RFIN", "VSS")),
       ("XCB", "lna_cb", ("b1", "VSS", "VSS")),
       ("XCOUT", "lna_cout", ("e2", "RFOUT", "VSS")),
       ("XBYPASS", "lna_bypass", ("VDD", "VSS")))


def top_instances(found):
    """The top cell's instances as (name, block, nets), each block's ports matched to its nets."""
    named = {block.name: block for block in found}
    for name, cell, nets in TOP:
        if cell not in named:
            raise DeviceError(f"the top cell places {cell}, which is not among the blocks")
        if len(nets) != len(named[cell].ports):
            raise DeviceError(f"{name} joins {len(nets)} nets to the {len(named[cell].ports)} ports of {cell}")
    return TOP
