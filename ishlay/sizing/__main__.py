import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from ishlay import kit, lna_devices, params, rppd
from ishlay.sizing import device, model, plates, solve

ROOT = Path(__file__).resolve().parents[2]


HEADROOM_POINTS = (("slow", 85.0), ("fast", 85.0), ("fast", -40.0), ("slow", -40.0))


def drawn_vce(netlist_text, corners):
    """{HBT: [(VCE, corner, temp)]} over HEADROOM_POINTS, from the dc deck that benches/write_dc.py writes for the
    netlist."""
    sys.path.insert(0, str(ROOT / "benches"))
    import write_dc  # noqa: E402

    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "lna.spice"
        netlist.write_text(netlist_text)
        try:
            hbts, mos = write_dc.flatten(netlist)
        except write_dc.NetlistError as err:
            raise solve.SizingError(f"the sized netlist can't be probed: {err}") from None
        bench = write_dc.deck(hbts, mos, "the sizing's netlist").splitlines()
        seen = {}
        for corner, temp in HEADROOM_POINTS:
            vdd = corners[corner]
            text = device.run_kit_deck(device.kit_header(solve.SECTIONS[corner], temp)
                                       + [f".include {netlist}"]
                                       + [line.replace("{vdd}", f"{vdd:g}") for line in bench[1:]])
            for name, vce in re.findall(r"^hbt (\S+) c \S+ e \S+ vce (\S+)$", text, re.M):
                seen.setdefault(name, []).append((float(vce), corner, temp))
    if not seen:
        raise solve.SizingError("the dc deck of the sized netlist printed no HBT")
    return seen


HEADROOM_DEVICES = {"Q1": re.escape(f"xdut.{lna_devices.Q1_PATH}") + r"\.xq\d+",
                    "sink": re.escape(f"xdut.{lna_devices.SINK_PATH}") + r"\.xq\d+"}


def drawn_least(seen):
    """The least VCE of Q1's devices and of the sink's output devices, with where it falls."""
    least = {}
    for group, pattern in HEADROOM_DEVICES.items():
        values = [value for name, found in seen.items() if re.fullmatch(pattern, name) for value in found]
        if not values:
            raise solve.SizingError(f"the dc deck of the sized netlist has no HBT of {group} ({pattern})")
        least[group] = min(values)
    return least


def drawn_headroom(seen):
    """Least and greatest VCE of every HBT that is not a dummy."""
    lines = []
    for name, values in seen.items():
        if max(v for v, _, _ in values) == 0:
            continue
        low, high = min(values), max(values)
        lines.append(f"sizing: VCE of {name}: {low[0]:.3f} V ({low[1]}, {low[2]:g} C) to {high[0]:.3f} V "
                     f"({high[1]}, {high[2]:g} C)")
    return lines


def report(plan, values, rows, corners, seen):
    """The trade: noise terms at the hot slow corner, each stage's gain and IIP3 estimate, and the headroom."""
    lines = []
    hot = solve.devices(plan, "slow", 85.0, corners["slow"])
    terms = model.noise_terms(values, hot, 6e9, 85.0)
    nf = model.noise_figure(values, hot, 6e9, 85.0)
    lines.append(f"sizing: noise at slow, 85 C, 6 GHz: NF {nf:.2f} dB (row {rows['nf']:g} dB), F - 1 = "
                 + ", ".join(f"{name} {value:.3f}" for name, value in terms.items()))
    for corner, temp in (("tt", 27.0), ("slow", 85.0), ("fast", -40.0)):
        data = hot if (corner, temp) == ("slow", 85.0) else solve.devices(plan, corner, temp, corners[corner])
        worst_s11 = max(20 * math.log10(abs(model.s_parameters(values, data, f)[0])) for f in solve.BAND)
        least_s21 = min(20 * math.log10(abs(model.s_parameters(values, data, f)[1])) for f in solve.BAND)
        worst_nf = max(model.noise_figure(values, data, f, temp) for f in solve.BAND)
        lines.append(f"sizing: {corner}, {temp:g} C: S11 {worst_s11:.2f} dB, S21 {least_s21:.2f} dB, "
                     f"NF {worst_nf:.2f} dB at 1, 3.5 and 6 GHz")

    # third-order intercepts of each stage alone, from a degenerated junction's 2 sqrt(2) VT (1 + gm R)^1.5
    typical = solve.devices(plan, "tt", 27.0, corners["tt"])
    vt = model.K * 300.15 / model.Q
    p = model.path(values, typical, 3.5e9)
    q1, q2 = typical.q1, typical.q2
    v1 = 2 * math.sqrt(2) * vt * (1 + q1.gm * values["rdeg"]) ** 1.5        # across Q1's emitter loop
    v_source1 = v1 * abs(1 + model.RS / (p.z_in - values["rdeg"]))             # at the source's EMF
    gain_c1 = abs(p.h_out / p.to_out)
    v2 = 2 * math.sqrt(2) * vt * (1 + q2.gm * (values["r2e"] + model.RS)) ** 1.5  # at Q2's base
    for name, v in (("Q1", v_source1), ("follower", v2 / gain_c1)):
        dbm = 10 * math.log10((v / 2) ** 2 / (2 * model.RS) / 1e-3)
        lines.append(f"sizing: IIP3 of {name} alone, estimated at tt, 27 C, 3.5 GHz: {dbm:.1f} dBm")

    # headroom of every HBT of the drawn netlist, from the dc bench's probes at the corners that bound it
    lines += drawn_headroom(seen)
    top = max((value, name, corner, temp) for name, found in seen.items() for value, corner, temp in found)
    verdict = "below" if top[0] <= rows["vce"] else "MISS, above"
    lines.append(f"sizing: largest VCE of the drawn netlist {top[0]:.3f} V ({top[1]}, {top[2]}, {top[3]:g} C), "
                 f"{verdict} the VCE row of {rows['vce']:g} V")
    return lines


def plate_check(netlist_text, rows, corners):
    """S11 of the drawn netlist with the MIM arrays' plate capacitance added in a deck of its own, at every corner
    and temperature, against the S11 row. The netlist itself holds kit devices alone."""
    data = plates.load(plates.DATA)
    lines, worst = [], None
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "lna.spice"
        netlist.write_text(netlist_text)
        for corner, vdd in corners.items():
            for temp in solve.TEMPS:
                found = plates.s11_with_plates(netlist, data, solve.SECTIONS[corner], temp, vdd)
                lines.append(f"sizing: S11 at {corner}, {temp:g} C: {found.without_db:.2f} dB without the plate "
                             f"capacitance, {found.with_db:.2f} dB with it ({found.with_hz / 1e9:g} GHz)")
                if worst is None or found.with_db > worst[0]:
                    worst = (found.with_db, corner, temp)
    verdict = "meets" if worst[0] <= rows["s11"] else "MISS, misses"
    lines.append(f"sizing: S11 with the plate capacitance {worst[0]:.2f} dB worst ({worst[1]}, {worst[2]:g} C), "
                 f"{verdict} the row of {rows['s11']:g} dB")
    return lines


def closure(choices, rows, corners, write_netlists, primitives):
    """Sizes the attempt and then reads the drawn netlist. Where Q1 or the sink's outputs fall short of the least
    VCE that the attempt asks, the model's headroom rule is raised by the shortfall. Where the attempt carries the
    plate capacitance, S11 with the plates at the match's points must land within S11_WINDOW_DB below the row less
    its margin, and the model's S11 target moves by the difference. Where the attempt budgets the supply at the
    crossing, the drawn netlist's largest supply there must stay below the row less that margin, and within
    IDD_WINDOW_MA of it where the crossing sized the sink, and the model's allowance moves by the difference. The
    attempt is sized again until all hold, at most MAX_ROUNDS times. An attempt that bounds node e2 (sink_least_v)
    has no VCE closure."""
    asked = {"Q1": choices["q1"]["vce_least_v"], "sink": choices["follower"].get("sink_vce_least_v")}
    offset, s11_offset, idd_offset = {"Q1": 0.0, "sink": 0.0}, 0.0, 0.0
    target = rows["s11"] - choices["margins"]["s11_db"]
    crossing = choices["margins"].get("idd_crossing_ma")
    for _ in range(MAX_ROUNDS):
        plan = solve.solve(choices, rows, corners, write_netlists, offset, s11_offset, idd_offset)
        values = solve.close_bias(plan, choices, write_netlists, primitives, corners["tt"])
        params.lna(values)
        netlist = write_netlists.lna(values, params.hbt_array(primitives), params.hbt_mirror(primitives))
        seen = drawn_vce(netlist, corners)
        least = drawn_least(seen)
        plan["drawn_least"] = least
        short = {group: asked[group] - least[group][0] for group in asked if asked[group] is not None}
        excess = 0.0
        if choices["attempt"]["plates"]:
            excess = drawn_s11(netlist, corners) - target
        plan["s11_excess_db"] = excess
        over, low = 0.0, False
        if crossing is not None:
            plan["drawn_crossing"] = drawn_crossing_supply(netlist, corners)
            over = plan["drawn_crossing"][0] - (rows["idd"] - crossing)
            # too little current there counts only where the crossing sized the sink
            low = over < -IDD_WINDOW_MA and plan.get("sink_bound", ("",))[0] == solve.CROSSING
        plan["idd_over_ma"] = over
        if (all(value <= VCE_TOLERANCE_V for value in short.values()) and -S11_WINDOW_DB <= excess <= 0
                and over <= 0 and not low):
            return plan, values, seen
        offset = {group: offset[group] + max(short.get(group, 0.0), 0.0) for group in offset}
        s11_offset += excess + S11_WINDOW_DB / 2 if excess > 0 or excess < -S11_WINDOW_DB else 0.0
        idd_offset += over + IDD_WINDOW_MA / 2 if over > 0 or low else 0.0
    raise solve.SizingError(f"after {MAX_ROUNDS} rounds the drawn netlist still leaves "
                            + ", ".join(f"{group} at {least[group][0]:.3f} V" for group in least)
                            + f", S11 with the plates {excess:+.2f} dB from its target"
                            + f" and the supply at the crossing {over:+.3f} mA from its target")


VCE_TOLERANCE_V = 0.005  # the drawn least VCE may fall this far below what the attempt asks
S11_WINDOW_DB = 0.1      # how far below its target the drawn S11 with the plates may land
IDD_WINDOW_MA = 0.05     # how far below its target the drawn supply at the crossing may land
MAX_ROUNDS = 6


def drawn_crossing_supply(netlist_text, corners):
    """The largest supply current in mA of the drawn netlist at the crossing (solve.CROSSING), over both supplies
    and both temperature ends, with where it falls: (mA, temp, vdd)."""
    supplies = (min(corners.values()), max(corners.values()))
    found = []
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "lna.spice"
        netlist.write_text(netlist_text)
        for temp in solve.CROSSING_TEMPS:
            for vdd in supplies:
                text = device.run_kit_deck(device.kit_header(solve.CROSSING_SECTIONS, temp) + [
                    f".include {netlist}", f"vsup vdd 0 {vdd:g}", "rsource rfin 0 50", "rload rfout 0 50",
                    "xdut rfin rfout vdd 0 lna", ".control", "set num_threads=1", "op",
                    "echo crossing_idd $&i(vsup)", ".endc", ".end", ""])
                match = re.search(r"^crossing_idd (\S+)$", text, re.M)
                value = float(match[1]) * -1e3 if match else math.nan
                if not math.isfinite(value) or value <= 0:
                    raise solve.SizingError(f"no supply current of the drawn netlist at {solve.CROSSING}, "
                                            f"{temp:g} C, {vdd:g} V:\n{text[-1500:]}")
                found.append((value, temp, vdd))
    return max(found)


def drawn_s11(netlist_text, corners):
    """The worst S11 with the plate capacitance at the match's points (the points where the sizing solves Q1's
    current), from the own deck of ishlay.sizing.plates."""
    data = plates.load(plates.DATA)
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "lna.spice"
        netlist.write_text(netlist_text)
        return max(plates.s11_with_plates(netlist, data, solve.SECTIONS[corner], temp, corners[corner]).with_db
                   for corner, temp in solve.MATCH_POINTS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes the LNA from an attempt's choices and writes its parameters.")
    parser.add_argument("attempt", help="the attempt's choices, e.g. sizing/ptat_reference.toml")
    parser.add_argument("--limits", default=str(solve.LIMITS))
    parser.add_argument("--out", default=str(params.LNA_PARAMS))
    parser.add_argument("--params", default=str(params.PARAMS), help="the primitives' parameters")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT / "cells"))
    import write_netlists  # noqa: E402

    try:
        kit.kit_root()
        rows, corners = solve.limits(args.limits)
        choices = solve.attempt(args.attempt)
        primitives = params.load(args.params)
        plan, values, seen = closure(choices, rows, corners, write_netlists, primitives)
        shown = Path(args.attempt).resolve()
        source = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
        Path(args.out).write_text(solve.write_toml(values, source))
        lines = report(plan, solve.model_values(plan), rows, corners, seen)
        netlist = write_netlists.lna(values, params.hbt_array(primitives), params.hbt_mirror(primitives))
        lines += plate_check(netlist, rows, corners)
    except (kit.KitError, params.ParamError, rppd.RppdError, device.DeviceError, solve.SizingError,
            plates.PlatesError) as err:
        print(f"sizing: ERROR {err}")
        return 2
    print(f"sizing: attempt {choices['attempt']['name']}: {choices['attempt']['idea']}")
    if plan["sink_core_ma"]:
        print(f"sizing: the sink's own core {plan['sink_core_ma'] * 1e3:.2f} uA at tt, 27 C")
    print(f"sizing: the sink's law " + ", ".join(f"{plan['sink_law'][key]:.3f} at {key[0]} {key[1]:g} C" for key in
                                                (("slow", -40.0), ("slow", 85.0), ("fast", 85.0)))
          + (f", with its own reference's gain of {plan['gain']:.2f} at tt, 27 C" if "gain_law" in plan else ""))
    print(f"sizing: core {plan['i_core_ma'] * 1e3:.2f} uA at tt, 27 C; its law "
          + ", ".join(f"{plan['law'][key]:.3f} at {key[0]} {key[1]:g} C" for key in
                      (("slow", -40.0), ("slow", 85.0), ("fast", 85.0))))
    print(f"sizing: Q1 {plan['ic1_ma']:.3f} mA, RL "
          f"{plan['rl_ohm']:g} ohm, sink {plan['sink_ma']:.3f} mA, Rc2 {plan['rc2_ohm']:g} ohm; wrote {args.out}")
    if plan["rl_s21_ohm"] is None:
        reached, target = plan["s21_short"]
        print(f"sizing: MISS S21 reaches {reached:.2f} dB at slow, 85 C in the model with the largest RL that the "
              f"headroom allows ({plan['rl_ohm']:g} ohm), below the {target:g} dB aimed at")
    else:
        ceiling = "the attempt's rl_most_ohm" if plan["rl_ohm"] == choices["q1"].get("rl_most_ohm") else \
            "the headroom's largest"
        print(f"sizing: RL of {plan['rl_ohm']:g} ohm is {ceiling}; S21 alone asks for "
              f"{plan['rl_s21_ohm']:g} ohm or more, {choices['margins']['s21_db']:g} dB above the row at 6 GHz, slow, "
              f"85 C")
    asked = choices["follower"].get("sink_vce_least_v")
    least = solve.headroom(plan, choices, corners)
    print(f"sizing: least VCE asked of Q1 {choices['q1']['vce_least_v']:g} V and of the sink's outputs "
          + (f"{asked:g} V" if asked is not None else f"none (node e2 at {choices['follower']['sink_least_v']:g} V)")
          + "; the model's rule " + ", ".join(f"{name} {value:.3f} V ({corner}, {temp:g} C)"
                                              for name, (value, corner, temp) in least.items())
          + "; drawn " + ", ".join(f"{name} {value:.3f} V ({corner}, {temp:g} C)"
                                   for name, (value, corner, temp) in plan["drawn_least"].items())
          + (", the rule raised by " + ", ".join(f"{name} {value:.3f} V" for name, value in
                                                 plan["vce_offset"].items() if value) if any(
              plan["vce_offset"].values()) else ""))
    if choices["attempt"]["plates"]:
        print(f"sizing: the model's S11 target moved by {plan['s11_offset_db']:+.2f} dB so that S11 with the plate "
              f"capacitance lands {-plan['s11_excess_db']:.2f} dB below the row less its margin at the match's "
              f"points")
    bound = plan["sink_bound"]
    print(f"sizing: the sink is sized from the supply row at {bound[0]}, {bound[1]:g} C, {bound[2]:g} V")
    if "drawn_crossing" in plan:
        value, temp, vdd = plan["drawn_crossing"]
        print(f"sizing: supply of the drawn netlist at {solve.CROSSING} {value:.3f} mA at most ({temp:g} C, "
              f"{vdd:g} V), against {rows['idd'] - choices['margins']['idd_crossing_ma']:g} mA (the row less "
              f"{choices['margins']['idd_crossing_ma']:g} mA), the model's allowance moved by "
              f"{-plan['idd_offset_ma']:+.3f} mA")
    if plan["q1"]["threshold_share"]:
        print(f"sizing: Q1's law, {plan['q1']['threshold_share']:g} of it from the threshold core, "
              + ", ".join(f"{plan['q1_law'][key]:.3f} at {key[0]} {key[1]:g} C" for key in
                          (("slow", -40.0), ("fast", -40.0), ("slow", 85.0), ("fast", 85.0))))
    print(f"sizing: the drawn netlist carries Q1 {plan['drawn_ma'][0]:.3f} mA and the follower "
          f"{plan['drawn_ma'][1]:.3f} mA at tt, 27 C, with the PMOS mirror outputs scaled by {plan['q1_scale']:g} "
          f"and {plan['sink_scale']:g}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
