#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ishlay.layout import lna_block  # noqa: E402

ARRAYS = ("lna_cin", "lna_cb", "lna_cout")  # each a cmim_array with its block's units, rows and columns


def build(blocks, table, build_dir):
    reports = {}
    lna_block.prefetch([blocks[name] for name in ARRAYS], build_dir)
    for name in ARRAYS:
        block = blocks[name]
        groups = lna_block.mim_groups(block)
        if list(groups) != ["C"] or len(block.devices) != len(groups["C"]):
            raise lna_block.BlockError(f"{name} holds more than one array of units")
        reports[name] = lna_block.draw_array(name, groups["C"], build_dir, block.rows, block.columns, table)
    return reports


def main():
    lna_block.command("lna_arrays", lambda blocks, table, values, build_dir: build(blocks, table, build_dir))


if __name__ == "__main__":
    main()
