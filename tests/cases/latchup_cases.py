"""Small layouts for the latch-up check: a 1 um tie at the origin and N+ boxes around it, in nm."""
import klayout.db as kdb

ACTIV, PSD, NSD, NSD_BLOCK, NWELL, CONT, METAL1 = (1, 0), (14, 0), (7, 0), (7, 21), (31, 0), (6, 0), (8, 0)
TIE_CONTACT = (420, 420, 580, 580)


def draw(path, n_plus=(), contact=TIE_CONTACT, metal=True, nwell=(), blocked=(), activ=(), more=(), dbu=0.001):
    """n_plus, nwell, blocked and extra activ are boxes (x0, y0, x1, y1) in nm; the tie spans (0, 0; 1000, 1000).

    more holds further (layer, box) pairs.
    """
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell("case")

    def insert(spec, box):
        top.shapes(layout.layer(*spec)).insert(kdb.DBox(*(value / 1000 for value in box)))

    insert(ACTIV, (0, 0, 1000, 1000))
    insert(PSD, (-100, -100, 1100, 1100))
    if contact:
        insert(CONT, contact)
        if metal:
            x0, y0, x1, y1 = contact
            insert(METAL1, (x0 - 50, y0 - 50, x1 + 50, y1 + 50))
    for box in list(n_plus) + list(activ):
        insert(ACTIV, box)
    for box in nwell:
        insert(NWELL, box)
    for box in blocked:
        insert(NSD_BLOCK, box)
    for spec, box in more:
        insert(spec, box)
    layout.write(str(path))
    return path
