"""Test arrangements of built cells: a cell between taps, and a multi-row abutment array."""
import gdstk

from .build import build
from .template import T


def _lib(cells):
    lib = gdstk.Library("onslew", unit=1e-6, precision=1e-9)
    for b, _ in cells.values():
        lib.add(b.cell)
    return lib


def place_row(top, cells, names, y, mirror=False, flip_every=0):
    """Abut cells left to right on one row. mirror: flipped about the row's VSS line (MX)
    so that its VDD rail lies on y. flip_every: every n-th cell also flipped left-right (MY)."""
    x = 0.0
    for i, n in enumerate(names):
        b = cells[n][0]
        flipx = flip_every and (i % flip_every == flip_every - 1)
        if mirror and flipx:
            top.add(gdstk.Reference(b.cell, (x + b.w, y), rotation=3.141592653589793))
        elif mirror:
            top.add(gdstk.Reference(b.cell, (x, y), x_reflection=True))
        elif flipx:
            top.add(gdstk.Reference(b.cell, (x + b.w, y), rotation=3.141592653589793, x_reflection=True))
        else:
            top.add(gdstk.Reference(b.cell, (x, y)))
        x += b.w
    return x


def between_taps(cell, cells=None, out=None):
    """tap | cell | tap, top cell '<cell>_taps'. Returns (path, topname)."""
    cells = cells or build(["ons_tap", cell])
    top = gdstk.Cell(f"{cell}_taps")
    place_row(top, cells, ["ons_tap", cell, "ons_tap"], 0.0)
    lib = _lib(cells)
    lib.add(top)
    return lib, top.name


ROW = ["ons_tap", "ons_inv_1", "ons_fill_1", "ons_inv_1", "ons_inv_1", "ons_fill_1", "ons_fill_1",
       "ons_inv_1", "ons_tap", "ons_inv_1", "ons_fill_1", "ons_tap"]


def abutment_array(cells=None):
    """Three rows: normal, mirrored (shares VDD with the first), normal (shares VSS with the
    second), each mixing every cell, with some cells flipped left-right. Top 'onslew_array'."""
    cells = cells or build(["ons_tap", "ons_inv_1", "ons_fill_1"])
    top = gdstk.Cell("onslew_array")
    place_row(top, cells, ROW, 0.0)
    place_row(top, cells, ROW[1:] + ROW[:1], 2 * T.H, mirror=True, flip_every=2)
    place_row(top, cells, list(reversed(ROW)), 2 * T.H, flip_every=3)
    lib = _lib(cells)
    lib.add(top)
    return lib, top.name
