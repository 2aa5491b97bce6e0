"""Small layouts for the ring check, drawn in nm with the kit's layer numbers."""
import klayout.db as kdb

ACTIV, PSD, CONT, METAL1, EMWIND = (1, 0), (14, 0), (6, 0), (8, 0), (33, 0)
METAL1_TEXT, METAL1_LABEL, METAL1_PIN = (8, 25), (8, 1), (8, 2)
MARKERS = {"EmWind": (33, 0), "TRANS": (26, 0), "PolyRes": (128, 0), "RES": (24, 0), "MIM": (36, 0)}
GATPOLY = (5, 0)
CONT_SIZE, CONT_PITCH = 160, 340


class Case:
    """A layout of one top cell; every length in nm."""

    def __init__(self, dbu=0.001):
        self.layout = kdb.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell("case")

    def shapes(self, spec):
        return self.top.shapes(self.layout.layer(*spec))

    def child(self, name):
        """A case that draws into a new cell of the same layout."""
        other = Case.__new__(Case)
        other.layout, other.top = self.layout, self.layout.create_cell(name)
        return other

    def place(self, child, x, y):
        scale = self.layout.dbu * 1000
        self.top.insert(kdb.CellInstArray(child.top.cell_index(), kdb.Trans(round(x / scale), round(y / scale))))

    def box(self, spec, x0, y0, x1, y1):
        self.shapes(spec).insert(kdb.DBox(x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000))

    def ring(self, spec, x0, y0, x1, y1, width, gap=0):
        """Four sides of width around the clear box (x0, y0; x1, y1); a gap cuts the bottom side at its middle."""
        middle = (x0 + x1) // 2
        if gap:
            self.box(spec, x0 - width, y0 - width, middle - gap // 2, y0)
            self.box(spec, middle + gap - gap // 2, y0 - width, x1 + width, y0)
        else:
            self.box(spec, x0 - width, y0 - width, x1 + width, y0)
        self.box(spec, x0 - width, y1, x1 + width, y1 + width)
        self.box(spec, x0 - width, y0, x0, y1)
        self.box(spec, x1, y0, x1 + width, y1)

    def contacts(self, x0, y0, x1, y1, sides="tblr"):
        """Contacts centred on the rectangle (x0, y0; x1, y1), along the sides named by t, b, l and r."""
        half = CONT_SIZE // 2
        along_x = range(x0, x1 + 1, CONT_PITCH)
        along_y = range(y0 + CONT_PITCH, y1 - CONT_PITCH + 1, CONT_PITCH)
        centres = [(x, y1) for x in along_x if "t" in sides] + [(x, y0) for x in along_x if "b" in sides]
        centres += [(x0, y) for y in along_y if "l" in sides] + [(x1, y) for y in along_y if "r" in sides]
        for x, y in centres:
            self.box(CONT, x - half, y - half, x + half, y + half)

    def text(self, label, spec, x, y):
        scale = self.layout.dbu * 1000
        self.shapes(spec).insert(kdb.Text(label, kdb.Trans(round(x / scale), round(y / scale))))

    def emitter(self, x, y):
        self.box(EMWIND, x, y, x + 70, y + 900)

    def write(self, path):
        self.layout.write(str(path))
        return path


def tap_ring(case, x0, y0, x1, y1, width=500, metal_inset=(20, 20), contacts="tblr", activ_gap=0, metal_gap=0):
    """ptap ring of Activ in pSD around the clear box, Metal1 set in from both edges by metal_inset, contacts."""
    case.ring(ACTIV, x0, y0, x1, y1, width, activ_gap)
    case.ring(PSD, x0 + 100, y0 + 100, x1 - 100, y1 - 100, width + 200)
    inner, outer = metal_inset
    case.ring(METAL1, x0 - inner, y0 - inner, x1 + inner, y1 + inner, width - inner - outer, metal_gap)
    if contacts:
        middle = inner + (width - inner - outer) // 2
        case.contacts(x0 - middle, y0 - middle, x1 + middle, y1 + middle, contacts)


def draw(path, metal_gap=0, activ_gap=0, contacts=True, label="VSS", devices=((4000, 2000),),
         contacts_top_only=False, label_spec=METAL1_TEXT):
    """A 10 x 6 um ptap ring with its Metal1 and contacts; devices are emitter boxes (x, y)."""
    case = Case()
    sides = ("t" if contacts_top_only else "tblr") if contacts else ""
    tap_ring(case, 0, 0, 10000, 6000, contacts=sides, activ_gap=activ_gap, metal_gap=metal_gap)
    if label:
        case.text(label, label_spec, 2000, -250)
    for x, y in devices:
        case.emitter(x, y)
    return case.write(path)


# BLOCKS
# Clear boxes of the rings of a block. The inner and middle rings hold the placement at (4000, 2000) alone, the
# wide one reaches past the other emitter at (15000, 2000), and the outer one holds everything.
BLOCK_RINGS = {"inner": (2000, 1000, 8000, 5000), "middle": (500, -500, 9500, 6500),
               "wide": (2000, 1000, 18000, 5000), "outer": (-5000, -5000, 25000, 11000)}
PLACEMENT, OTHER = (4000, 2000), (15000, 2000)


def block(path, rings=("inner", "outer"), placements=(PLACEMENT,), others=(OTHER,), wrapped=False,
          own_ring=False, name="hbt_array"):
    """A top cell with placements of a cell that holds one emitter at its origin, further emitters of the top at
    others, and ptap rings around the clear boxes of BLOCK_RINGS named in rings, in that order, the outer ring
    labelled VSS.

    wrapped puts each placement inside a wrapper cell, and own_ring draws a ring around the emitter inside the placed
    cell.
    """
    case = Case()
    device = case.child(name)
    device.emitter(0, 0)
    if own_ring:
        tap_ring(device, -1000, -1000, 1070, 1900)
    for x, y in placements:
        if wrapped:
            wrapper = case.child(f"wrapper_{x}_{y}")
            wrapper.place(device, 0, 0)
            case.place(wrapper, x, y)
        else:
            case.place(device, x, y)
    for ring in rings:
        x0, y0, x1, y1 = BLOCK_RINGS[ring]
        tap_ring(case, x0, y0, x1, y1)
        if ring == "outer":
            case.text("VSS", METAL1_TEXT, x0 + 2000, y0 - 250)
    for x, y in others:
        case.emitter(x, y)
    return case.write(path)
