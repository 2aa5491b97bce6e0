import argparse
from pathlib import Path

import klayout.db as kdb


class LayoutError(RuntimeError):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LayoutError(f"{path}: not readable as a layout: {err}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    """Merged, flattened shapes of one GDS layer; empty where the layout lacks the layer."""
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def main(label, check, description, argv=None):
    """Command line of a check: exit 0 on a pass, 1 on a failure, 2 when the layout can't be read."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        problems, facts = check(args.gds, args.cell)
    except LayoutError as err:
        print(f"{label}: ERROR {err}")
        return 2
    detail = ", ".join(f"{k} {v}" for k, v in facts.items())
    for problem in problems:
        print(f"{label}: {problem}")
    print(f"{label}: {'FAIL' if problems else 'PASS'} {args.gds} ({detail})")
    return 1 if problems else 0
