"""The three-row abutment array of every cell of the library (onslew.layout.arrays): kit DRC, full
rule set, --no_density, zero markers; and the array holds what its docstring says (every cell,
in every orientation, beside every cell on both sides, every pair of edges facing), which a
walk that lost a pair does not. (DRC of each cell, and the DRC faults of cell.yaml: test_cells.)"""
import pytest

from onslew import BUILD
from onslew.layout.arrays import (TAP_DIST, abutment_array, abutting_pairs, array_rows, euler_circuit,
                           flips_walk, pairs_walk, with_taps)
from onslew.library.cells import names, tap
from onslew.tools.drc import drc


def coverage_problems(rows, cells, widths, t):
    """What the array lacks against the docstring of onslew.layout.arrays."""
    out = []
    seen = abutting_pairs(rows)
    for a in cells:
        for b in cells:
            for ea in "LR":
                for eb in "LR":
                    if (a, ea, b, eb) not in seen and (b, eb, a, ea) not in seen:
                        out.append(f"{a}.{ea} never faces {b}.{eb}")
    orient = {(n, f, m) for walk, _, m in rows for n, f in walk}
    for c in cells:
        for f in (False, True):
            for m in (False, True):
                if (c, f, m) not in orient:
                    out.append(f"{c} never {'flipped' if f else 'as drawn'} in a {'mirrored' if m else 'normal'} row")
    if [m for _, _, m in rows] != [False, True, False]:
        out.append("rows are not normal, mirrored, normal")
    for k, (walk, _, _) in enumerate(rows):
        if walk[0][0] != t or walk[-1][0] != t:
            out.append(f"row {k} does not start and end on the tap")
        run, prev = 0.0, None
        for n, _ in walk:
            if n == t:
                run, prev = 0.0, None
                continue
            if run and run + widths[n] > TAP_DIST + 1e-9 and prev is not None \
                    and prev + widths[n] <= TAP_DIST + 1e-9:
                out.append(f"row {k}: more than {TAP_DIST} um without a tap at {n}")
            run += widths[n]
            prev = widths[n]
    return out


@pytest.fixture(scope="module")
def widths(cells):
    return {n: cells[n][0].w for n in cells.all()}


def test_array_holds_every_pair(widths):
    rows = array_rows(names(), widths, tap())
    assert coverage_problems(rows, names(), widths, tap()) == []


def test_coverage_check_fails_on_damage(widths):
    cells, t = names(), tap()
    rows = array_rows(cells, widths, t)
    a = next(c for c in cells if c != t)
    # a cell left out of every row: it faces nothing
    lost = [([x for x in w if x[0] != a], y, m) for w, y, m in rows]
    assert any(p.startswith(f"{a}.") and "never faces" in p for p in coverage_problems(lost, cells, widths, t))
    # no mirrored row
    flat = [rows[0], (rows[1][0], rows[1][1], False), rows[2]]
    assert any("mirrored row" in p for p in coverage_problems(flat, cells, widths, t))
    # the taps taken out of the middle of row 0: a long tapless run (cells a third of
    # TAP_DIST wide, so that any four in a row are too many)
    w0 = rows[0][0]
    untapped = [([w0[0]] + [x for x in w0[1:-1] if x[0] != t] + [w0[-1]], 0.0, False)] + rows[1:]
    wide = {n: TAP_DIST / 3 for n in cells}
    assert any("without a tap" in p for p in coverage_problems(untapped, cells, wide, t))


def test_walks():
    g = ["x", "y", "z"]
    w = [n for n, _ in pairs_walk(g, "x")]
    assert w[0] == w[-1] == "x" and len(w) == 10
    assert {(a, b) for a, b in zip(w, w[1:])} == {(a, b) for a in g for b in g}
    f = flips_walk(g, "x")
    assert len(f) == 19 and all(a[1] != b[1] for a, b in zip(f, f[1:]))
    with pytest.raises(ValueError, match="not Eulerian"):
        euler_circuit(["a", "b"], lambda n: ["b"], "a")
    # a tap goes in where the run is long, and the pair it splits still abuts
    walk = [("t", False), ("w", False), ("w", True), ("t", False)]
    out = with_taps(walk, {"t": 1, "w": 10}, "t", limit=15)
    assert out == [("t", False), ("w", False), ("t", False), ("w", False), ("w", True), ("t", False)]


def test_abutment_array_drc(cells):
    lib, top = abutment_array(cells.all())
    p = BUILD / "gds" / f"{top}.gds"
    lib.write_gds(str(p))
    assert drc(p, top, "t_array") == {}


def test_gallery_rows_and_attribution(tmp_path):
    """onslew.layout.arrays.file_gallery / in_rows (the DRC galleries of test_cells, the checker and
    test_template; no kit run here): files with cells of the same name do not clash, each row
    box holds its layout and no other, every marker is counted in the row that holds it, and
    a marker outside every row is an error."""
    import gdstk
    from onslew.layout.arrays import file_gallery, in_rows
    paths = []
    for k in range(3):
        lib = gdstk.Library()
        sub = gdstk.Cell("same_name")
        sub.add(gdstk.rectangle((0, 0), (1 + k, 1)))
        top = gdstk.Cell("top")
        top.add(gdstk.Reference(sub))
        lib.add(sub, top)
        paths.append(tmp_path / f"f{k}.gds")
        lib.write_gds(str(paths[-1]))
    lib, top, rows = file_gallery([(f"r{k}", p, "top") for k, p in enumerate(paths)])
    assert len({c.name for c in lib.cells}) == len(lib.cells) == 7
    boxes = sorted(rows.values(), key=lambda b: b[1])
    assert all(a[3] <= b[1] for a, b in zip(boxes, boxes[1:])), boxes        # rows apart
    g = next(c for c in lib.cells if c.name == top)
    for (k, b), ref in zip(rows.items(), g.references):
        (x0, y0), (x1, y1) = ref.bounding_box()
        assert b[0] <= x0 and b[1] <= y0 and x1 <= b[2] and y1 <= b[3], (k, b, ref.bounding_box())
    y1 = rows["r1"][1] + 1e-3
    per = in_rows([("M1.b", (0, y1, 1, y1 + 1)), ("M1.b", (0, y1, 1, y1 + 1)), ("Cnt.a", (0, y1, 1, y1 + 1))], rows)
    assert per == {"r0": {}, "r1": {"M1.b": 2, "Cnt.a": 1}, "r2": {}}
    with pytest.raises(ValueError, match="lies in rows"):
        in_rows([("M1.b", (0, -1e6, 1, -1e6 + 1))], rows)
