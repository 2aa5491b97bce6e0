import argparse
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from ishlay import kit, techfile


class LayoutError(RuntimeError):
    pass


# TECHNOLOGY
@lru_cache(maxsize=None)
def _layermap():
    return techfile.read_layermap()


@lru_cache(maxsize=None)
def technology():
    return techfile.read_tech()


def layer(name, purpose="drawing"):
    """GDS layer and datatype of a layer of the project's layer map."""
    return techfile.gds_layer(_layermap(), name, purpose)


def nm_to_dbu(layout, value_nm):
    """A length of the technology file in the layout's database units, unrounded."""
    return value_nm / (layout.dbu * 1000)


# LAYOUT
def _read(layout, path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout")
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LayoutError(f"{path}: not readable as a layout: {err}") from None


def _single_top(layout, path, before):
    tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return tops[0]


def load(path, cell_name=None, placed=()):
    """The layout and its cell; each layout of placed is put into a new top at its own origin beside it."""
    layout = kdb.Layout()
    _read(layout, path)
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        cell = _single_top(layout, path, set())
    if not placed:
        return layout, cell

    # other layouts beside the cell, both at their origins
    top = layout.create_cell(f"{cell.name}_with")
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    for other in placed:
        before = {c.cell_index() for c in layout.each_cell()}
        dbu = layout.dbu
        _read(layout, other)
        if abs(layout.dbu - dbu) > 1e-12:
            raise LayoutError(f"{other}: database unit {layout.dbu} differs from {dbu} of {path}")
        child = _single_top(layout, other, before)
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    return layout, top


def region(layout, cell, spec, select=None):
    """Merged, flattened shapes of one GDS layer; empty where the layout lacks the layer.

    select, when given, is called with the shape iterator to narrow the cells that it reads.
    """
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    shapes = cell.begin_shapes_rec(index)
    if select:
        select(shapes)
    return kdb.Region(shapes).merged()


# COMMAND LINE
def main(label, check, description, argv=None, options=(), repeated=()):
    """Command line of a check: exit 0 on a pass, 1 on a failure, 2 when the check can't run.

    options holds (flag, keyword, help) of on/off switches passed to the check as keywords, repeated holds
    (flag, keyword, metavar, help) of options that may be given several times, passed as a tuple of their values.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    for flag, keyword, text in options:
        parser.add_argument(flag, dest=keyword, action="store_true", help=text)
    for flag, keyword, metavar, text in repeated:
        parser.add_argument(flag, dest=keyword, action="append", default=[], metavar=metavar, help=text)
    parser.add_argument("--with", dest="placed", action="append", default=[], metavar="GDS",
                        help="a layout placed at its origin beside the checked cell, checked together with it")
    args = parser.parse_args(argv)
    keywords = {keyword: getattr(args, keyword) for _, keyword, _ in options}
    keywords.update((keyword, tuple(getattr(args, keyword))) for _, keyword, _, _ in repeated)
    try:
        kit.kit_root()
        problems, facts = check(args.gds, args.cell, placed=tuple(args.placed), **keywords)
    except (LayoutError, kit.KitError, techfile.TechError) as err:
        print(f"{label}: ERROR {err}")
        return 2
    detail = ", ".join(f"{k} {v}" for k, v in facts.items())
    for problem in problems:
        print(f"{label}: {problem}")
    print(f"{label}: {'FAIL' if problems else 'PASS'} {args.gds} ({detail})")
    return 1 if problems else 0
