#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import write_dc  # noqa: E402
from write_dc import NetlistError, probe  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ishlay import lna_devices  # noqa: E402

DECK = ROOT / "benches" / "startup.sp"
TITLE = ("startup bench: VDD ramps from 0 V in 10 ns and in 100 us with no node guesses, the branch currents against "
         "the operating point and the largest voltage across every lv MOS")
LATCH_TITLE = ("latch bench: every PMOS gate line held at VDD and at 1.5 V below it with VDD full, then let go, the "
               "branch currents against the operating point")
RAMPS_S = ("10e-9", "100e-6")
SETTLE_S = "20e-6"   # after the end of each ramp, and after the release of each forced state
POINTS = 5000        # print points of each run; ngspice still steps finer at the ramp's corners
# The trapezoidal rule, ngspice's default, written out: it does not damp a real oscillation, which the backward
# differences of gear would. Its own ringing on a stiff loop is told apart by running one point both ways
# (LNA notes, section Start-up).
METHOD = "trap"

# FORCED STATES
# Each core is held for FORCE_S with every PMOS gate line tied through a switch to VDD (all off, the start-up
# must bring the core up) or to VDD less OVERDRIVE_V (every mirror over-driven, the core must come back down),
# with VDD at its full value from the start, and then let go. A start-up that can latch in a second state ends
# away from the operating point.
FORCE_S = "1e-6"
OVERDRIVE_V = 1.5
STATES = ("off", "over")


def _path(path):
    return "xdut\\." + "\\.".join(path.split("."))


# the branches whose currents must settle, by the HBTs that carry them: each core's own device, a delta-VBE core's
# diode QA and a threshold core's feed QF
BRANCHES = (("reference", _path(lna_devices.BIAS_PATH) + r"\.xq[af]s?"),
            ("q1", _path(lna_devices.Q1_PATH) + r"\.xq\d+"), ("q2", _path(lna_devices.Q2_PATH)),
            ("sink", _path(lna_devices.SINK_PATH) + r"\.xq\d+"))


def branches(hbts):
    """{branch: [HBT names]}; the reference is each core's own device, a branch of its own."""
    found = {}
    for branch, pattern in BRANCHES:
        names = [device["name"] for device in hbts if re.fullmatch(pattern, device["name"])]
        if not names:
            raise NetlistError(f"no HBT of the branch {branch} ({pattern}) in the netlist")
        if branch == "reference":
            found.update({f"reference_{name.split('.')[-1]}": [name] for name in names})
        else:
            found[branch] = names
    return found


def current(names):
    return " + ".join(f"@q.{name}.qnpn13g2[ic]" for name in names)


RAILS = ("0", "vdd")


def gate_lines(mos):
    """The gate nets of every lv PMOS, each once, in the netlist's order; a gate on a rail is no mirror line."""
    found = list(dict.fromkeys(device["g"] for device in mos if device["type"] == "p" and device["g"] not in RAILS))
    if not found:
        raise NetlistError("no lv PMOS gate line to force")
    return found


def forcing(lines_to_force):
    """The latch deck's switches: for each state a control source, off unless the run's alter turns it on, and a
    switch from every gate line to that state's level. The over-driven level follows VDD."""
    lines = ["* FORCING SWITCHES", ".model sforce sw vt=0.5 vh=0.1 ron=0.1 roff=1e12",
             f"elevel_over level_over 0 vdd 0 1", f"vlevel_drop level_over over_level {OVERDRIVE_V:g}"]
    for state in STATES:
        lines.append(f"vforce_{state} force_{state} 0 dc 0 pwl(0 0 1 0)")
    for k, net in enumerate(lines_to_force):
        lines += [f"sforce_off{k} {net} vdd force_off 0 sforce", f"sforce_over{k} {net} over_level force_over 0 sforce"]
    return lines


def operating_point(groups):
    # The transient's own first point has VDD at 0 V, so the operating point at full supply comes from op, the
    # analysis of the dc bench on the same netlist and corner.
    # Values carried from one analysis to the next are kept in variables, because each analysis opens a plot
    # of its own and a vector of the last one is out of reach there.
    lines = ["", "* OPERATING POINT", "op", "let vdd_v = v(vdd)", "set vdd_v = $&vdd_v",
             "let idd_op_ma = -1000 * i(vsup)", 'echo "op idd_ma $&idd_op_ma"']
    for branch, names in groups.items():
        lines += [f"let op_{branch} = {current(names)}", f"set op_{branch} = $&op_{branch}",
                  f'echo "op {branch} $&op_{branch}"']
    return lines


def branch_errors(groups, label, figure, indent=""):
    """Each branch's error at the run's last point against its operating point, the largest kept in figure."""
    lines = []
    for branch, names in groups.items():
        lines += [f"let end = {current(names)}", "let now = end[last]",
                  f"let error = 100 * abs(now - $op_{branch}) / abs($op_{branch})",
                  f'echo "{label} {branch} end $&now error_pct $&error"',
                  f"if error > ${figure}", f"  set {figure} = $&error", "end"]
    return [indent + line for line in lines]


def saves(groups):
    saved = [f"@q.{name}.qnpn13g2[ic]" for names in groups.values() for name in names]
    return [f"save all {' '.join(saved[k:k + 4])}" if k == 0 else f"save {' '.join(saved[k:k + 4])}"
            for k in range(0, len(saved), 4)]


def deck(hbts, mos, source):
    """The startup deck: the ramps, with nothing of the bench's own on the LNA's nodes."""
    groups = branches(hbts)
    lines = [TITLE, f"* generated by benches/write_startup.py from {source}; do not edit",
             f".option method={METHOD}",
             "vsup vdd 0 dc {vdd} pwl(0 0 10n {vdd})", "rsource rfin 0 50", "rload rfout 0 50",
             "xdut rfin rfout vdd 0 lna", "", ".control", "set num_threads=1", "set numdgt=8", *saves(groups)]
    lines += operating_point(groups)

    # RAMPS
    lines += ["", "* RAMPS", "set settle_error_pct = 0", "set mos_vmax_v = 0"]
    lines += [f"foreach ramp {' '.join(RAMPS_S)}",
              "  alter @vsup[pwl] = [ 0 0 $ramp $vdd_v ]",
              f"  let stop = $ramp + {SETTLE_S}",
              f"  let step = stop / {POINTS}",
              "  tran $&step $&stop",
              "  let last = length(time) - 1"]
    lines += branch_errors(groups, "ramp $ramp", "settle_error_pct", "  ")
    for device in mos:
        terminals = list(dict.fromkeys([device["d"], device["g"], device["s"], *device["b"]]))
        lines.append("  let spread = 0")
        for k, first in enumerate(terminals):
            for second in terminals[k + 1:]:
                lines += [f"  let pair = vecmax(abs({probe(first)} - {probe(second)}))",
                          "  if pair > spread", "    let spread = pair", "  end"]
        lines += [f'  echo "ramp $ramp mos {device["name"]} vmax $&spread"',
                  "  if spread > $mos_vmax_v", "    set mos_vmax_v = $&spread", "  end"]
    lines += ["end", "", 'echo "settle_error_pct = $settle_error_pct"', 'echo "mos_vmax_v = $mos_vmax_v"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(hbts, mos, source):
    """The latch deck: starts from forced states, in a deck of its own, because the forcing switches, even open,
    are part of the circuit. In the ramps, open switches of 1 Gohm to a level held at 1.0 V while VDD still
    rose below it raised MP2's largest voltage from 1.49 to 1.67 V at tt and -40 C, while 1 Gohm from each gate
    line to VDD alone kept every lv device at or below 1.43 V there and at slow and 27 C (LNA notes, section
    Start-up)."""
    groups = branches(hbts)
    nets = gate_lines(mos)
    lines = [LATCH_TITLE, f"* generated by benches/write_startup.py from {source}; do not edit",
             f".option method={METHOD}",
             "vsup vdd 0 dc {vdd}", "rsource rfin 0 50", "rload rfout 0 50",
             "xdut rfin rfout vdd 0 lna", *forcing(nets), "", ".control", "set num_threads=1", "set numdgt=8",
             *saves(groups)]
    lines += operating_point(groups)

    # FORCED STATES
    # VDD stands at its full value; the run's own operating point holds the forced state, and the switch opens
    # at FORCE_S. Each gate line is read halfway through the hold: a state that did not take is no start from it,
    # and the figure reads 100 %.
    lines += ["", "* FORCED STATES", "set latch_error_pct = 0"]
    for state in STATES:
        lines += [f"alter @vforce_{state}[pwl] = [ 0 1 {FORCE_S} 1 {float(FORCE_S) * 1.001:g} 0 ]",
                  f"let stop = {FORCE_S} + {SETTLE_S}", f"let step = stop / {POINTS}",
                  "tran $&step $&stop", "let last = length(time) - 1"]
        level = "0" if state == "off" else f"{OVERDRIVE_V:g}"
        for k, net in enumerate(nets):
            lines += [f"meas tran held{k} find {probe(net)} at={float(FORCE_S) / 2:g}",
                      f"let gap = abs($vdd_v - held{k} - {level})",
                      f'echo "state {state} gate {net} held $&held{k}"',
                      "if gap > 0.05", f'  echo "state {state} gate {net} not held"', "  set latch_error_pct = 100",
                      "end"]
        lines += branch_errors(groups, f"state {state}", "latch_error_pct")
        lines += [f"alter @vforce_{state}[pwl] = [ 0 0 1 0 ]"]
    lines += ['echo "latch_error_pct = $latch_error_pct"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def listed(text):
    """The branches and lv MOS that a startup deck reads, from its echo lines."""
    found_branches = re.findall(r'^echo "op (\w+) ', text, re.M)
    found_mos = re.findall(r'^  echo "ramp \$ramp mos (\S+) ', text, re.M)
    return [name for name in found_branches if name != "idd_ma"], found_mos


def forced(text):
    """The gate lines that a latch deck forces, by state, from its switch lines."""
    found = {state: re.findall(rf"^sforce_{state}\d+ (\S+) ", text, re.M) for state in STATES}
    return found


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the startup and latch benches from the lna's netlist, or "
                                                 "check them.")
    parser.add_argument("--netlist", default=str(write_dc.NETLIST))
    parser.add_argument("--out", default=str(DECK))
    parser.add_argument("--latch", help="the latch deck; latch.sp beside --out where not given")
    parser.add_argument("--check", action="store_true", help="compare the written decks with the netlist")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    outputs = (Path(args.out), Path(args.latch) if args.latch else Path(args.out).with_name("latch.sp"))
    try:
        source = netlist.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        source = netlist.name
    try:
        hbts, mos = write_dc.flatten(netlist)
        texts = (deck(hbts, mos, source), latch_deck(hbts, mos, source))
    except NetlistError as err:
        print(f"write_startup: ERROR {err}", file=sys.stderr)
        return 2
    if args.check:
        for path, text in zip(outputs, texts):
            try:
                committed = path.read_text()
            except OSError as err:
                print(f"write_startup: ERROR {path}: not readable: {err.strerror}", file=sys.stderr)
                return 2
            if committed != text:
                print(f"write_startup: ERROR {path} is not the deck written from {source}", file=sys.stderr)
                return 1
        print(f"write_startup: {' and '.join(str(path) for path in outputs)} are current")
        return 0
    for path, text in zip(outputs, texts):
        path.write_text(text)
    print(f"write_startup: {outputs[0]} and {outputs[1]}, {len(branches(hbts))} branches, {len(mos)} lv MOS and "
          f"{len(gate_lines(mos))} gate lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
