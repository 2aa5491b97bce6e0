"""Small layouts for the ring check, drawn in nm with the kit's layer numbers."""
import klayout.db as kdb

ACTIV, PSD, CONT, METAL1, METAL1_TEXT, EMWIND = (1, 0), (14, 0), (6, 0), (8, 0), (8, 25), (33, 0)


def _ring(shapes, layer, x0, y0, x1, y1, width, gap=0):
    # a gap cuts the bottom side open at its middle
    middle = (x0 + x1) // 2
    if gap:
        shapes(layer).insert(kdb.Box(x0 - width, y0 - width, middle - gap // 2, y0))
        shapes(layer).insert(kdb.Box(middle + gap - gap // 2, y0 - width, x1 + width, y0))
    else:
        shapes(layer).insert(kdb.Box(x0 - width, y0 - width, x1 + width, y0))
    shapes(layer).insert(kdb.Box(x0 - width, y1, x1 + width, y1 + width))
    shapes(layer).insert(kdb.Box(x0 - width, y0, x0, y1))
    shapes(layer).insert(kdb.Box(x1, y0, x1 + width, y1))


def draw(path, metal_gap=0, activ_gap=0, contacts=True, label="VSS", devices=(), contacts_top_only=False):
    """A 10 x 6 um ptap ring with its Metal1 and contacts; devices are emitter boxes (x, y)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def shapes(spec):
        return top.shapes(layout.layer(*spec))

    x0, y0, x1, y1 = 0, 0, 10000, 6000
    _ring(shapes, ACTIV, x0, y0, x1, y1, 500, activ_gap)
    _ring(shapes, PSD, x0 + 100, y0 + 100, x1 - 100, y1 - 100, 700)
    _ring(shapes, METAL1, x0 - 20, y0 - 20, x1 + 20, y1 + 20, 460, metal_gap)
    if contacts:
        for x in range(-330, x1 + 200, 340):
            if not contacts_top_only:
                shapes(CONT).insert(kdb.Box(x, y0 - 330, x + 160, y0 - 170))
            shapes(CONT).insert(kdb.Box(x, y1 + 170, x + 160, y1 + 330))
    if label:
        shapes(METAL1_TEXT).insert(kdb.Text(label, kdb.Trans(x0 + 2000, y0 - 250)))
    for x, y in devices:
        shapes(EMWIND).insert(kdb.Box(x, y, x + 70, y + 900))
    layout.write(str(path))
    return path
