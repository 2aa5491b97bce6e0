"""Small layouts for the wide space check, given in um and drawn in nm with the kit's layer numbers."""
import klayout.db as kdb

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


def beside(layer, width, run, space, length=None, neighbour=0.2):
    """A line width wide and length long with a narrow neighbour space away that runs beside it for run."""
    length = length or run
    return [(layer, 0.0, 0.0, width, length),
            (layer, width + space, 0.0, width + space + neighbour, run)]


def draw(path, boxes):
    """Boxes are (layer name, x0, y0, x1, y1) in um, drawn in the order given."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path
