import json

import klayout.db as kdb

LAYERS = {"Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66,
          "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
CUT = 190
DRAWING, TEXT = 0, 25
MARGIN = 1000  # length of the tied stub beyond each end of a bar


def draw(path, shapes, nested=(), offset=(5000, 3000), labels=()):
    """Shapes are (layer, box in nm) on drawing. The nested ones go into a child cell placed at offset, drawn so
    that they land on the given boxes. Labels are (net, layer, point in nm) on text."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    child = layout.create_cell("child")
    dx, dy = offset
    for cell, items, shift in ((top, shapes, (0, 0)), (child, nested, (dx, dy))):
        for layer, (x0, y0, x1, y1) in items:
            box = kdb.Box(x0 - shift[0], y0 - shift[1], x1 - shift[0], y1 - shift[1])
            cell.shapes(layout.layer(LAYERS[layer], DRAWING)).insert(box)
    if nested:
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(dx, dy)))
    else:
        layout.delete_cell(child.cell_index())
    for net, layer, (x, y) in labels:
        top.shapes(layout.layer(LAYERS[layer], TEXT)).insert(kdb.Text(net, x, y))
    layout.write(str(path))
    return path


def equipotential(layer, *boxes):
    return {"layer": layer, "within": list(boxes[0]) if len(boxes) == 1 else [list(box) for box in boxes],
            "kind": "equipotential"}


def uniform(via, layer, box):
    return {"cuts": via, "within": list(box), "layer": layer, "kind": "uniform"}


def cuts(via, count, span, centre, size=CUT):
    """count via cuts spread evenly along span = (x0, x1) in nm, centred on the line y = centre."""
    x0, x1 = span
    found = []
    for k in range(count):
        x = round(x0 + (k + 0.5) * (x1 - x0) / count)
        found.append((via, (x - size // 2, centre - size // 2, x + size // 2, centre + size // 2)))
    return found


def column(via, count, x, span, size=CUT):
    """count via cuts spread evenly along span = (y0, y1) in nm, centred on the line x = x."""
    return [(via, (y0, x0, y1, x1)) for via, (x0, y0, x1, y1) in cuts(via, count, span, x, size)]


# BARS
def bar(layer, length, width, y=0):
    """A bar with a tied stub beyond each end: shapes, source, sink, and its squares between the stubs."""
    shapes = [(layer, (-MARGIN, y, length + MARGIN, y + width))]
    source = equipotential(layer, (-MARGIN, y, 0, y + width))
    sink = equipotential(layer, (length, y, length + MARGIN, y + width))
    return shapes, source, sink, length / width


def upright(layer, length, width):
    """The bar of bar() turned upright."""
    shapes = [(layer, (0, -MARGIN, width, length + MARGIN))]
    return shapes, equipotential(layer, (0, -MARGIN, width, 0)), equipotential(layer, (0, length, width,
                                                                                          length + MARGIN))


def tapped(length, width, count, both_ends):
    """A Metal2 bar with count Via1 taps along [0, length], tied beyond one end or both."""
    right = MARGIN if both_ends else 0
    shapes = [("Metal2", (-MARGIN, 0, length + right, width))] + cuts("Via1", count, (0, length), width // 2)
    ends = [(-MARGIN, 0, 0, width)] + ([(length, 0, length + MARGIN, width)] if both_ends else [])
    return shapes, equipotential("Metal2", *ends), uniform("Via1", "Metal2", (0, 0, length, width))


def bend(arm, width):
    """An L of Metal2: along x from the tied stub to the corner, then up to the tied stub at the top."""
    shapes = [("Metal2", (-MARGIN, 0, arm + width, width)), ("Metal2", (arm, 0, arm + width, arm + width + MARGIN))]
    source = equipotential("Metal2", (-MARGIN, 0, 0, width))
    sink = equipotential("Metal2", (arm, arm + width, arm + width, arm + width + MARGIN))
    return shapes, source, sink


def parallel(count):
    """A Metal2 bar of 16 um between tied ends of 2 um, and a Metal3 bar over it joined by a column of count Via2
    cuts at x = 1.8 um and at x = 18.2 um."""
    shapes = [("Metal2", (0, 0, 20000, 1000)), ("Metal3", (1700, 0, 18300, 1000))]
    shapes += column("Via2", count, 1800, (0, 1000)) + column("Via2", count, 18200, (0, 1000))
    return shapes, equipotential("Metal2", (0, 0, 2000, 1000)), equipotential("Metal2", (18000, 0, 20000, 1000))


# REPORTS
def path(layers, source, sink, about="a test path"):
    return {"about": about, "layers": layers, "source": source, "sink": sink}


def report(file, paths, groups):
    file.write_text(json.dumps({"paths": paths, "groups": groups}, indent=1))
    return file
