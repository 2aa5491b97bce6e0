#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ishlay.sizing import plates  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "signoff" / "lna" / "netlists"

# Each node of the top cell as the block ports that make it up. The input node is both plates of Cin, because Cin
# is a short at 6 GHz and either plate lands on the source; the sizing model carries plate capacitance on both.
NODES = {
    "input": {"about": "the input node (RFIN and x1, both plates of Cin)",
              "ports": [("lna_cin", "BOT"), ("lna_cin", "TOP"), ("lna_q1", "X1")], "model": ("RFIN", "x1")},
    "collector": {"about": "Q1's collector node c1, where RL meets Q2's base",
                  "ports": [("lna_q1", "C1"), ("lna_follower", "C1")], "model": ()},
}


class CapsError(ValueError):
    pass


def piece_of(name, net):
    """True when a node name of an extracted netlist is the net or one of its pieces (NET__...)."""
    return name == net or name.startswith(net + "__")


def net_caps(path, net, same=()):
    """(to VSS, to other nets) in fF of every piece of net in an extracted netlist. Capacitance between two pieces
    of the net itself, or between the net and a net of same that belongs to the one node, is left out."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise CapsError(f"no extracted netlist: {err}") from None
    header = [line.split() for line in plates.joined(text) if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise CapsError(f"{path.name}: expected one .subckt, found {len(header)}")
    if net not in header[0][2:]:
        raise CapsError(f"{path.name}: {net} is not a port of {header[0][1]}")
    to_vss, to_others, seen = 0.0, 0.0, False
    for line in plates.joined(text):
        fields = line.split()
        if not fields or fields[0][0].upper() != "C":
            continue
        where = f"{path.name}: {line.strip()!r}"
        if len(fields) != 4:
            raise CapsError(f"{where}: not a capacitor line")
        ends = [piece_of(name, net) for name in fields[1:3]]
        if all(ends) or not any(ends):
            continue
        other = fields[2] if ends[0] else fields[1]
        if any(piece_of(other, name) for name in same):
            continue
        value = plates.number(fields[3], where) * 1e15
        if not value > 0:
            raise CapsError(f"{where}: a capacitance must be positive")
        seen = True
        if piece_of(other, "VSS"):
            to_vss += value
        else:
            to_others += value
    if not seen:
        raise CapsError(f"{path.name}: no capacitance on {net}")
    return to_vss, to_others


def model_plates(netlist=ROOT / "cells" / "lna.spice", data=plates.DATA):
    """The sizing model's plate capacitance in fF on each node, from the netlist and the extracted unit."""
    return plates.shunts(Path(netlist).read_text(), plates.load(data))


def report(netlists, model):
    lines = []
    for name, node in NODES.items():
        parts, total = [], 0.0
        for cell, port in node["ports"]:
            same = [other for name, other in node["ports"] if name == cell and other != port]
            to_vss, to_others = net_caps(Path(netlists) / f"{cell}.spice", port, same)
            parts.append(f"{cell} {port} {to_vss:.1f} + {to_others:.1f}")
            total += to_vss + to_others
        held = sum(model.get(key, 0.0) for key in node["model"])
        lines.append(f"node_caps: {name} {total:.1f} fF extracted, {held:.1f} fF in the sizing model "
                     f"({', '.join(parts)} fF to VSS + to other nets; {node['about']})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extracted capacitance of the LNA's input and collector nodes "
                                                 "beside the sizing model's")
    parser.add_argument("--netlists", default=str(NETLISTS), help="the blocks' extracted netlists")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / "lna.spice"), help="the LNA's schematic")
    args = parser.parse_args(argv)
    try:
        lines = report(args.netlists, model_plates(args.netlist))
    except (CapsError, plates.PlatesError, OSError) as err:
        print(f"node_caps: ERROR {err}")
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
