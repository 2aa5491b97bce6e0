"""Small layouts for the wide space check, given in um and drawn in nm with the kit's layer numbers."""
import klayout.db as kdb

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


def beside(layer, width, run, space, length=None, neighbour=0.2):
    """A line width wide and length long with a narrow neighbour space away that runs beside it for run."""
    length = length or run
    return [(layer, 0.0, 0.0, width, length),
            (layer, width + space, 0.0, width + space + neighbour, run)]


def arm_in_line(layer, run, arm, space, mirrored=False):
    """A line run wide and 2 um tall, an arm 1 um long and arm tall in line with its bottom edge on its left (right
    when mirrored), and a neighbour space below it that reaches 0.2 um past both ends of the line; arm 0 leaves the
    arm out."""
    boxes = [(0.0, 0.0, run, 2.0), (-0.2, -space - 0.2, run + 0.2, -space)]
    if arm:
        boxes.append((-1.0, 0.0, 0.0, arm))
    if mirrored:
        boxes = [(run - x1, y0, run - x0, y1) for x0, y0, x1, y1 in boxes]
    return [(layer, x0, y0, x1, y1) for x0, y0, x1, y1 in boxes]


def slanted(layer, offset_nm, gap_nm, rise=(1, 1), length_nm=3000):
    """Two parallel slanted lines, offset_nm across horizontally and gap_nm apart horizontally, as polygons in nm.

    Each line climbs rise[1] for every rise[0] across, so its true width is offset_nm * sin of its angle.
    """
    across, up = rise

    def band(x):
        return [(x, 0), (x + offset_nm, 0), (x + offset_nm + length_nm * across, length_nm * up),
                (x + length_nm * across, length_nm * up)]

    return [(layer, band(0)), (layer, band(offset_nm + gap_nm))]


def draw(path, boxes, polygons=(), dbu=0.001):
    """Boxes are (layer name, x0, y0, x1, y1) in um, polygons (layer name, points in nm), in the order given."""
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(kdb.DBox(x0, y0, x1, y1))
    for layer, points in polygons:
        top.shapes(layout.layer(*LAYERS[layer])).insert(
            kdb.DPolygon([kdb.DPoint(x / 1000, y / 1000) for x, y in points]))
    layout.write(str(path))
    return path
