"""Test arrangements of built cells: a cell between taps, the row LVS checks a cell in, and a
three-row abutment array of every cell of the library.

The abutment array (`abutment_array`, top 'onslew_array'), generated from onslew.library.cells.names():
  row 0  normal, origin y = 0. The cells in the order of an Eulerian circuit of the complete
         directed graph on the library's cells, loops included, from the tap: every ordered pair
         (X, Y), X = Y too, stands side by side once, X's right edge on Y's left edge. So every
         cell abuts every cell on both of its sides.
  row 1  mirrored about its VSS line (MX), sharing the VDD rail (y = 2H) with row 0. Nodes are
         (cell, flipped left-right) and the walk alternates unflipped and flipped cells: an
         Eulerian circuit of the graph whose edges are (X, as drawn) -> (Y, flipped) and
         (X, flipped) -> (Y, as drawn) for every X, Y. Every right edge then faces every right
         edge (X, then Y flipped) and every left edge every left edge (X flipped, then Y), which
         row 0 (right against left) does not show.
  row 2  normal, sharing the VSS rail (y = 2H) with row 1: row 1's walk reversed, so the same
         edge pairs again, in the other orientations (MY and R0 instead of R180 and MX) and
         under other neighbours.
  Together: every cell in all four orientations, beside every cell on both sides, with every
  pair of edges facing somewhere. The walks start and end on the tap. Where a walk would run
  more than TAP_DIST um of tapless cells, a tap and a second copy of the last cell are put in
  (... X tap X Y ...): the pair X Y still abuts and no point lies far from a tap (latch-up
  rules LU.a/LU.b: 20 um, KIT-FACTS). A row of n cells holds n^2 (row 0) or 2 n^2 (rows 1, 2)
  pairs.
"""
import math

import gdstk

from onslew.library.build import build
from onslew.library.cells import CellError, chain_cell, names, tap
from onslew.library.netlist import has_devices
from onslew.pdk.template import T

# Tapless run between two taps in a test row (um): the block's `tapcell -distance` (KIT-FACTS:
# 18 or less keeps every point within 20 um of a tap).
TAP_DIST = 18.0


def _lib(cells):
    lib = gdstk.Library("onslew", unit=1e-6, precision=1e-9)
    for b, _ in cells.values():
        lib.add(b.cell)
    return lib


def _tap():
    return tap()


def place_row(top, cells, names, y, mirror=False, flips=None):
    """Abut cells left to right on one row. mirror: flipped about the row's VSS line (MX)
    so that its VDD rail lies on y. flips: one bool per cell, True = flipped left-right (MY)."""
    x = 0.0
    flips = flips or [False] * len(names)
    for n, flipx in zip(names, flips):
        b = cells[n][0]
        if mirror and flipx:
            top.add(gdstk.Reference(b.cell, (x + b.w, y), rotation=math.pi))
        elif mirror:
            top.add(gdstk.Reference(b.cell, (x, y), x_reflection=True))
        elif flipx:
            top.add(gdstk.Reference(b.cell, (x + b.w, y), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(b.cell, (x, y)))
        x += b.w
    return x


def row_lib(cells, names, top_name):
    """One row of `names` (built cells) in a library with top cell top_name."""
    top = gdstk.Cell(top_name)
    place_row(top, cells, names, 0.0)
    lib = _lib({n: cells[n] for n in set(names)})
    lib.add(top)
    return lib, top.name


def between_taps(cell, cells=None, out=None):
    """tap | cell | tap, top cell '<cell>_taps'. Returns (library, topname)."""
    t = _tap()
    cells = cells or build([t, cell])
    return row_lib(cells, [t, cell, t], f"{cell}_taps")


GALLERY_PITCH_ROWS = 4   # gallery rows this many row heights apart: far beyond every spacing
                         # rule, so that no row's DRC sees another's shapes


def gallery(cells):
    """Every cell's DRC arrangement in one layout, top 'onslew_gallery': the tap alone and each
    other cell between two taps (between_taps), one per row, rows GALLERY_PITCH_ROWS x H apart
    (built cells {name: (CellBuilder, gds)}, the whole library). Returns (library, top, {cell:
    (x0, y0, x1, y1) of its row, um}): a DRC marker in a row's box belongs to that cell."""
    t = _tap()
    lib_names = names()
    missing = [n for n in lib_names if n not in cells]
    if missing:
        raise ValueError(f"the gallery holds every cell; not built: {', '.join(missing)}")
    top = gdstk.Cell("onslew_gallery")
    rows, pitch = {}, GALLERY_PITCH_ROWS * T.H
    for k, cell in enumerate(lib_names):
        y = k * pitch
        names_ = [t] if cell == t else [t, cell, t]
        w = place_row(top, cells, names_, y)
        rows[cell] = (-pitch / 2, y - pitch / 2, w + pitch / 2, y + pitch / 2)
    lib = _lib({n: cells[n] for n in lib_names})
    lib.add(top)
    return lib, top.name, rows


def file_gallery(entries, top_name="onslew_file_gallery"):
    """Whole layouts from files in one layout, one per row, stacked with GALLERY_PITCH_ROWS x H
    between them (a layout of several rows too): entries [(key, gds path, top cell)]. Every cell of file k is renamed
    '<cell>__g<k>' so that files holding cells of the same name (each its own damaged copy) do
    not clash. Returns (library, top, {key: (x0, y0, x1, y1) of its row, um})."""
    lib = gdstk.Library("onslew", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(top_name)
    rows, pitch = {}, GALLERY_PITCH_ROWS * T.H
    y = 0.0
    for k, (key, path, cell) in enumerate(entries):
        src = gdstk.read_gds(str(path))
        by = {c.name: c for c in src.cells}
        if cell not in by:
            raise ValueError(f"{path} holds no cell {cell}")
        for c in src.cells:
            c.name = f"{c.name}__g{k}"
            lib.add(c)
        (x0, y0), (x1, y1) = by[cell].bounding_box()
        half = max(abs(y0), abs(y1)) + pitch / 2     # the row box is symmetric about the origin
        y += half
        top.add(gdstk.Reference(by[cell], (0, y)))
        rows[key] = (x0 - pitch / 2, y - half, x1 + pitch / 2, y + half)
        y += half
    lib.add(top)
    return lib, top.name, rows


def row_markers(found, rows):
    """{key: [(rule, box)]} of DRC markers [(rule, box um)] by the row box that holds each, each
    box moved to its row's own origin (a gallery row's layout sits at x 0, on the row box's
    middle line); a marker in no row or in two is an error."""
    per = {r: [] for r in rows}
    for rule, (x0, y0, x1, y1) in found:
        inside = [r for r, b in rows.items() if b[0] <= x0 and b[1] <= y0 and x1 <= b[2] and y1 <= b[3]]
        if len(inside) != 1:
            raise ValueError(f"a {rule} marker at {(x0, y0, x1, y1)} lies in rows {inside}")
        b = rows[inside[0]]
        oy = (b[1] + b[3]) / 2
        per[inside[0]].append((rule, (x0, y0 - oy, x1, y1 - oy)))
    return per


def in_rows(found, rows):
    """{key: {rule: markers}} of DRC markers [(rule, box)] by the row box that holds each
    (row_markers, counted)."""
    out = {}
    for r, ms in row_markers(found, rows).items():
        out[r] = {}
        for rule, _ in ms:
            out[r][rule] = out[r].get(rule, 0) + 1
    return out


def lvs_row(cell):
    """The row LVS checks `cell` in, names left to right, None for the cell: between two taps;
    a cell without devices between two of the library's smallest inverter (onslew.library.cells.
    chain_cell) inside the taps (the kit's LVS finds nothing to compare in an empty layout
    netlist, and never matches it)."""
    t = _tap()
    if has_devices(cell):
        return [t, None, t]
    try:
        inv = chain_cell()
    except CellError:
        raise ValueError(f"{cell} has no devices and the library no inverter to place it between") from None
    return [t, inv, None, inv, t]


def lvs_lib(cell, cells):
    """The row of lvs_row(cell) from built cells, top '<cell>_lvs'. Returns (library, topname)."""
    names = [n or cell for n in lvs_row(cell)]
    return row_lib(cells, names, f"{cell}_lvs")


# -- the abutment array -------------------------------------------------------------------------

def euler_circuit(nodes, succ, start):
    """Hierholzer: a closed walk from start using every edge of the graph once (succ(n) lists
    n's successors, in the order they are tried). Deterministic."""
    left = {n: list(succ(n)) for n in nodes}
    stack, walk = [start], []
    while stack:
        n = stack[-1]
        if left[n]:
            stack.append(left[n].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    if sum(len(v) for v in left.values()) or walk[-1] != start:
        raise ValueError("the graph is not Eulerian")
    return walk


def pairs_walk(names, tap):
    """Row 0: every ordered pair of cells (loops too) side by side; starts and ends on tap."""
    return [(n, False) for n in euler_circuit(names, lambda n: names, tap)]


def flips_walk(names, tap):
    """Row 1: alternating as drawn / flipped, every (X, Y) both ways; starts and ends on tap."""
    nodes = [(n, f) for n in names for f in (False, True)]
    return euler_circuit(nodes, lambda nf: [(m, not nf[1]) for m in names], (tap, False))


def with_taps(walk, widths, tap, limit=TAP_DIST):
    """The walk with a tap (and a second copy of the previous cell) put in wherever more than
    `limit` um of tapless cells would follow each other. Every pair of neighbours of the walk
    stays neighbours."""
    out, run = [], 0.0
    for n, f in walk:
        if n == tap:
            run = 0.0
        else:
            if run > 0 and run + widths[n] > limit + 1e-9:
                prev = out[-1]
                out += [(tap, False), prev]
                run = widths[prev[0]]
            run += widths[n]
        out.append((n, f))
    return out


def array_rows(names, widths, tap):
    """[(walk, y, mirror)] of the three rows (see the module's docstring)."""
    r0 = with_taps(pairs_walk(names, tap), widths, tap)
    r1 = with_taps(flips_walk(names, tap), widths, tap)
    r2 = list(reversed(r1))
    return [(r0, 0.0, False), (r1, 2 * T.H, True), (r2, 2 * T.H, False)]


def abutment_array(cells=None, which=None):
    """The three rows of the module's docstring from every cell of the library (built here
    when cells is None), or of the cells `which` names (among them the tap). Top 'onslew_array'."""
    lib_names = list(which or names())
    cells = cells or build(lib_names)
    missing = [n for n in lib_names if n not in cells]
    if missing:
        raise ValueError(f"the abutment array holds every cell; not built: {', '.join(missing)}")
    if _tap() not in lib_names:
        raise ValueError(f"the abutment array needs the tap {_tap()} among its cells")
    widths = {n: cells[n][0].w for n in lib_names}
    top = gdstk.Cell("onslew_array")
    for walk, y, mirror in array_rows(lib_names, widths, _tap()):
        place_row(top, cells, [n for n, _ in walk], y, mirror=mirror, flips=[f for _, f in walk])
    lib = _lib({n: cells[n] for n in lib_names})
    lib.add(top)
    return lib, top.name


def abutting_pairs(rows):
    """{(left cell, its edge, right cell, its edge)} of the rows: the edges that touch ('L' or
    'R' of the cell as drawn). For the tests of the docstring's claim."""
    out = set()
    for walk, _, mirror in rows:
        for (a, fa), (b, fb) in zip(walk, walk[1:]):
            out.add((a, "L" if fa else "R", b, "R" if fb else "L"))
    return out
