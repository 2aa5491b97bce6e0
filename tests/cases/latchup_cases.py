"""Small layouts for the latch-up check: a 1 um tie at the origin and N+ boxes around it, in nm."""
import klayout.db as kdb

ACTIV, PSD, NSD_BLOCK, NWELL, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (6, 0)


def draw(path, n_plus=(), contact=True, nwell=(), blocked=()):
    """n_plus, nwell and blocked are boxes (x0, y0, x1, y1); the tie spans (0, 0; 1000, 1000)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    def shapes(spec):
        return top.shapes(layout.layer(*spec))

    shapes(ACTIV).insert(kdb.Box(0, 0, 1000, 1000))
    shapes(PSD).insert(kdb.Box(-100, -100, 1100, 1100))
    if contact:
        shapes(CONT).insert(kdb.Box(420, 420, 580, 580))
    for box in n_plus:
        shapes(ACTIV).insert(kdb.Box(*box))
    for box in nwell:
        shapes(NWELL).insert(kdb.Box(*box))
    for box in blocked:
        shapes(NSD_BLOCK).insert(kdb.Box(*box))
    layout.write(str(path))
    return path
