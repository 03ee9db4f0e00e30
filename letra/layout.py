"""Drawing helpers shared by the cell generators."""

import math
from pathlib import Path

import klayout.db as kdb

from letra import rules
from letra.rules import rule, snap


class DrawError(ValueError):
    pass


def read_gds(path, error=ValueError):
    """Read a GDS that must exist and hold at least one cell, raising error with the path otherwise."""
    path = Path(path)
    if not path.exists():
        raise error(f"{path}: no such file")
    if not path.is_file():
        raise error(f"{path}: not a file")
    if path.stat().st_size == 0:
        raise error(f"{path}: file is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: can't be read as a layout ({str(failure).strip()})") from None
    if layout.cells() == 0:
        raise error(f"{path}: holds no cell")
    return layout


class Drawing:
    """A one-cell layout in um, on the sky130A grid."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = rules.DBU
        self.top = self.layout.create_cell(name)
        self.name = name
        self._layers = {}

    def layer_index(self, name):
        if name not in self._layers:
            number, datatype = rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"empty {layer} rectangle ({x1}, {y1}) to ({x2}, {y2}) in {self.name}")
        box = kdb.DBox(x1, y1, x2, y2)
        self.top.shapes(self.layer_index(layer)).insert(box)
        return box

    def label(self, layer, text, x, y):
        """Put a port label on a metal: the drawing layer must already cover (x, y)."""
        self.top.shapes(self.layer_index(layer + "_label")).insert(kdb.DText(text, snap(x), snap(y)))
        pin = layer + "_pin"
        if pin in rules.LAYERS:
            half = 0.005
            self.rect(pin, x - half, y - half, x + half, y + half)

    def region(self, layer):
        return kdb.Region(self.top.begin_shapes_rec(self.layer_index(layer)))

    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        self.layout.write(str(path))


def grid_length(name, value):
    """A length parameter in um, which must lie on the manufacturing grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DrawError(f"{name} {value!r} is not a length in um")
    if abs(value / rules.GRID - round(value / rules.GRID)) > 1e-6:
        raise DrawError(f"{name} {value} um is off the {rules.GRID} um grid")
    return snap(value)


def whole_number(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DrawError(f"{name} {value!r} is not a whole number")
    return value


def grid_down(value):
    return snap(math.floor(value / rules.GRID + 1e-6) * rules.GRID)


def grid_up(value):
    return snap(math.ceil(value / rules.GRID - 1e-6) * rules.GRID)


def half_down(length):
    """Half a length, rounded down onto the grid.

    Centring takes the lower half, so that a shape and its cuts land on the same grid point
    wherever the cell is later moved; rounding half-way values to even did not.
    """
    return grid_down(length / 2)


def cut_count(span, size, space, enclosure):
    """Number of cuts of one size that fit along a span with the given enclosure at both ends."""
    room = span - 2 * enclosure
    if room < size - 1e-9:
        return 0
    return int(math.floor((room - size) / (size + space) + 1e-9)) + 1


def cut_row(drawing, layer, x1, x2, y1, y2, size, space, enclosure_x, enclosure_y=None):
    """Centre an array of square cuts inside a box, keeping the enclosures; returns the count."""
    if enclosure_y is None:
        enclosure_y = enclosure_x
    nx = cut_count(x2 - x1, size, space, enclosure_x)
    ny = cut_count(y2 - y1, size, space, enclosure_y)
    if nx == 0 or ny == 0:
        raise DrawError(f"no room for a {layer} cut in ({x1}, {y1}) to ({x2}, {y2}) of {drawing.name}")
    width = nx * size + (nx - 1) * space
    height = ny * size + (ny - 1) * space
    x0 = snap(x1 + half_down(x2 - x1 - width))
    y0 = snap(y1 + half_down(y2 - y1 - height))
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            drawing.rect(layer, x, y, x + size, y + size)
    return nx * ny


class Built:
    """What a generator returns: the drawing, the cell's SPICE schematic and its ports in order."""

    def __init__(self, drawing, spice, ports, notes=()):
        self.drawing = drawing
        self.spice = spice
        self.ports = list(ports)
        self.notes = list(notes)
