from pathlib import Path

import numpy as np
import klayout.db as kdb
from laygo2.object.physical import Instance, Pin, Rect, Text, VirtualInstance


class ExportError(RuntimeError):
    pass


def _box(xy):
    xy = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(xy[0, 0]), int(xy[0, 1]), int(xy[1, 0]), int(xy[1, 1]))


def _rect_box(rect, offset=(0, 0)):
    xy = np.sort(np.asarray(rect.xy), axis=0) + np.asarray(offset)
    extension = np.array([[-rect.hextension, -rect.vextension], [rect.hextension, rect.vextension]])
    return _box(xy + extension)


class GdsWriter:
    """Writes a laygo2 design to GDS through klayout.db, with native templates read from their own GDS."""

    def __init__(self, tech, native_gds):
        self.tech = tech
        self.native_gds = dict(native_gds)  # cellname -> GDS file of that native template
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def layer(self, name, purpose):
        number, datatype = self.tech.gds_layer(name, purpose)
        return self.layout.layer(number, datatype)

    def native_cell(self, cellname):
        if cellname in self.cells:
            return self.cells[cellname]
        if cellname not in self.native_gds:
            raise ExportError(f"no GDS given for native template {cellname}")
        source = kdb.Layout()
        source.read(str(self.native_gds[cellname]))
        top = source.cell(cellname)
        if top is None:
            raise ExportError(f"{self.native_gds[cellname]} has no cell {cellname}")
        target = self.layout.create_cell(cellname)
        target.copy_tree(top)
        self.cells[cellname] = target
        return target

    def write_design(self, design, top_name=None):
        top = self.layout.create_cell(top_name or design.cellname)
        for name, item in design.items():
            if isinstance(item, VirtualInstance):
                self._virtual(top, item)
            elif isinstance(item, Instance):
                self._instance(top, item)
            elif isinstance(item, Pin):
                self._pin(top, item)
            elif isinstance(item, Rect):
                top.shapes(self.layer(*item.layer)).insert(_rect_box(item))
            elif isinstance(item, Text):
                self._text(top, item)
            else:
                raise ExportError(f"cannot export {name} of type {type(item).__name__}")
        return top

    def _check_plain(self, item):
        if item.transform != "R0" or (item.shape is not None and np.prod(item.shape) != 1):
            raise ExportError(f"{item.name}: only unrotated single instances are exported")

    def _instance(self, top, item):
        self._check_plain(item)
        # laygo2 puts an instance's outline at its position, so a cell whose outline does not start at its own
        # origin goes in that much lower and further left
        cell = self.native_cell(item.cellname)
        dx, dy = (cell.bbox().left, cell.bbox().bottom) if not cell.bbox().empty() else (0, 0)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(int(item.xy[0]) - dx, int(item.xy[1]) - dy)))

    def _virtual(self, top, item):
        self._check_plain(item)
        for element in item.native_elements.values():
            if isinstance(element, Rect):
                top.shapes(self.layer(*element.layer)).insert(_rect_box(element, item.xy))
            else:
                raise ExportError(f"{item.name}: element of type {type(element).__name__} not exported")

    def _text(self, top, item):
        """A label on a text purpose names a net where it stands; laygo2's other texts are notes and are left out."""
        name, purpose = item.layer
        if purpose != "text":
            return
        label = kdb.Text(item.text, kdb.Trans(int(item.xy[0]), int(item.xy[1])))
        label.size = 200
        top.shapes(self.layer(name, "text")).insert(label)

    def _pin(self, top, pin):
        name = pin.layer[0]
        box = _box(pin.xy)
        top.shapes(self.layer(name, "pin")).insert(box)
        top.shapes(self.layer(name, "drawing")).insert(box)
        label = kdb.Text(pin.netname, kdb.Trans(box.center().x, box.center().y))
        label.size = 200
        top.shapes(self.layer(name, "text")).insert(label)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
