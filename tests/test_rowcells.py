"""lib/REPORT.md's "Row cells beside the kit's": every figure of its tables is the one the
Liberty files (ours and the kit's) hold, read here without onslew.reports.report's reader of figures;
a copy with one figure altered by 2 % is caught; every row cell with a compare_with is there at
typ and slow. (That the whole REPORT.md is what onslew.reports.report renders: test_calibration.py.)"""
import re

import pytest

from onslew import ROOT
from onslew.pdk import liberty as L
from onslew.library.cells import compared, desc
from onslew.views.libwriter import lib_path
from onslew.pdk.kit import KIT_LIB, kit_path
from onslew.reports.rowreport import ROW_COLS, ROW_CORNERS, read_row_section
from onslew.views.verilog import POINT

REPORT = ROOT / "lib" / "REPORT.md"
ROW = [c for k in ("combinational", "tie") for c in compared(k) if not desc(c).get("delay_cell")] + \
      [c for c in compared("physical") if desc(c)["role"] == "filler"]


def kits(cell):
    k = desc(cell)["compare_with"]["cell"]
    return k if isinstance(k, list) else [k]


def bilinear(i1, i2, rows, x, y):
    """Our own bilinear interpolation (inside the indices)."""
    a = max(k for k in range(len(i1) - 1) if i1[k] <= x)
    b = max(k for k in range(len(i2) - 1) if i2[k] <= y)
    u, v = (x - i1[a]) / (i1[a + 1] - i1[a]), (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - u) * (1 - v) * rows[a][b] + (1 - u) * v * rows[a][b + 1]
            + u * (1 - v) * rows[a + 1][b] + u * v * rows[a + 1][b + 1])


def load_indices(lib, name):
    c = lib.one("cell", name)
    for p in c.sub("pin"):
        for t in p.sub("timing"):
            return L.table(t.one("cell_rise"))[1]
    return None


def point(ours_lib, kit_lib, cell, kit):
    """(transition, load) of the comparison: our table centre; where the kit cell's loads do not
    hold that load, the kit's smallest load index above it that our table spans."""
    c = ours_lib.one("cell", cell)
    t = next(t for p in c.sub("pin") for t in p.sub("timing"))
    i1, i2, _ = L.table(t.one("cell_rise"))
    x, y = i1[POINT[0]], i2[POINT[1]]
    k2 = load_indices(kit_lib, kit)
    if y not in k2:
        y = min(v for v in k2 if y < v <= i2[-1])
    return x, y


def liberty_figures(lib, names, at=None):
    """Our own reading: area and leakage summed over names; the mean of rise and fall delay and
    transition at `at` (transition, load; interpolated), and the input pin's capacitance, of
    the first cell."""
    cells = [lib.one("cell", n) for n in names]
    f = {"area": sum(float(c.attr("area")) for c in cells),
         "leakage": sum(float(c.attr("cell_leakage_power")) for c in cells)}
    c = cells[0]
    outs = [p for p in c.sub("pin") if p.attr("direction", "").strip('"') == "output"]
    ins = [p for p in c.sub("pin") if p.attr("direction", "").strip('"') == "input"]
    timings = [t for p in outs for t in p.sub("timing")]
    if timings:
        v = {}
        for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            i1, i2, rows = L.table(timings[0].one(n))
            v[n] = bilinear(i1, i2, rows, *at)
        f["load"] = at[1]
        f["delay"] = (v["cell_rise"] + v["cell_fall"]) / 2
        f["transition"] = (v["rise_transition"] + v["fall_transition"]) / 2
        f["capacitance"] = float(ins[0].attr("capacitance"))
    return f


def mismatches(text):
    rep = read_row_section(text)
    bad = []
    for corner in ROW_CORNERS:
        ours_lib, kit_lib = L.read(lib_path(corner)), L.read(kit_path(KIT_LIB.format(corner=corner)))
        for cell in ROW:
            at = point(ours_lib, kit_lib, cell, kits(cell)[0]) if load_indices(ours_lib, cell) else None
            o = liberty_figures(ours_lib, [cell], at)
            k = liberty_figures(kit_lib, kits(cell), at)
            for key, _ in ROW_COLS:
                if key == "sites" or key not in o:
                    continue
                got = rep.get((cell, corner, key))
                if got is None or not (L.close(got[0], o[key], 1e-5, 0) and L.close(got[1], k[key], 1e-5, 0)):
                    bad.append((cell, corner, key, got, (o[key], k[key])))
    return bad


@pytest.mark.kitfree
def test_row_cells_are_listed():
    assert ROW, "no combinational, tie or filler cell has a compare_with"
    rep = read_row_section(REPORT.read_text())
    assert {(c, corner) for c, corner, _ in rep} == {(c, k) for c in ROW for k in ROW_CORNERS}


def test_row_figures_are_the_liberty_figures():
    assert mismatches(REPORT.read_text()) == []


@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_altered_figure_is_caught(factor):
    text = REPORT.read_text()
    head, sep, rest = text.partition("# Row cells beside the kit's")
    assert sep, "REPORT.md has no row-cells section"
    # the first delay figure of the first table (ours)
    m = re.search(r"\| ([0-9.e+-]+) / ([0-9.e+-]+) \(([0-9.]+)\) \| ([0-9.e+-]+) / ", rest)
    cols = [c.strip() for c in rest[m.start():].split("\n", 1)[0].strip().strip("|").split("|")]
    k = next(i for i, (key, _) in enumerate(ROW_COLS) if key == "area")
    assert cols[k]
    ours = cols[k].split(" / ")[0]
    bad_col = cols[k].replace(ours, f"{float(ours) * factor:.6g}", 1)
    bad_rest = rest.replace(cols[k], bad_col, 1)
    bad = mismatches(head + sep + bad_rest)
    assert len(bad) == 1 and bad[0][2] == "area", bad
