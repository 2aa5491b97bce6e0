#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("lna_bias", "lna_q1", "lna_follower", "lna_cin", "lna_cb", "lna_cout", "lna_bypass")

DC = """dc supply bench: supply current of the lna on its blocks' extraction
* written by benches/on_blocks.py; the blocks' extraction holds none of the schematic's device paths
vsup vdd 0 {vdd}
rsource rfin 0 50
rload rfout 0 50
xdut rfin rfout vdd 0 lna

.control
set num_threads=1
set numdgt=8
op
let idd_ma = -1000 * i(vsup)
echo "idd_ma = $&idd_ma"
.endc
.end
"""


class AssemblyError(RuntimeError):
    pass


def subckt(text, name, source):
    """The lines of one .subckt of a netlist, from its header to its .ends."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise AssemblyError(f"{source}: no subcircuit {name}")
    return found[0]


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def assemble(netlists, schematic):
    """The schematic's top cell lna over each block's extracted subcircuit."""
    parts = ["* lna on its blocks' extraction: the schematic's top cell over each block's extracted netlist",
             f"* written by benches/on_blocks.py from {shown(schematic)} and {shown(netlists)}; do not edit"]
    for block in BLOCKS:
        path = Path(netlists) / f"{block}.spice"
        try:
            text = path.read_text()
        except OSError as err:
            raise AssemblyError(f"{path}: not readable: {err}") from None
        parts += ["", subckt(text, block, path)]
    try:
        top = Path(schematic).read_text()
    except OSError as err:
        raise AssemblyError(f"{schematic}: not readable: {err}") from None
    cell = subckt(top, "lna", schematic)
    named = set(re.findall(r"^X\S+\s.*\s(\S+)\s*$", cell, re.M))
    unknown = named - set(BLOCKS)
    if unknown or named != set(BLOCKS):
        raise AssemblyError(f"{schematic}: the top cell places {', '.join(sorted(named)) or 'nothing'}, not the "
                            f"blocks {', '.join(BLOCKS)}")
    parts += ["", cell, ""]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The LNA's top cell over its blocks' extracted netlists.")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "signoff" / "lna" / "netlists"))
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "lna.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "onblocks"))
    args = parser.parse_args(argv)
    try:
        text = assemble(args.netlists, args.schematic)
    except AssemblyError as err:
        print(f"on_blocks: ERROR {err}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "lna.spice").write_text(text)
    (out / "dc.sp").write_text(DC)
    print(f"on_blocks: wrote {out / 'lna.spice'} and {out / 'dc.sp'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
