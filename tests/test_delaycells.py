"""The delay cells' acceptance (cell.yaml `delay_cell: true`): the extracted delay of each cell,
at typ and slow, re-simulated at three points of its table (a corner, the centre, an off-grid
point) by the independent bench (tests/arcbench.py: nothing shared with onslew.char.comb), matches
the committed Liberty within SPEC.yaml gates.arc_resim_vs_table (5 % or 2 ps). The same check
fails on a copy with any one entry off by just more than that (1.01 x the tolerance) on either
side, and on a copy with rise and fall swapped.

(That a cell whose layout bypasses a stage fails this check: test_cells.py, damage step
`delay`.)"""
import pytest

from onslew.pdk import liberty as L
from onslew.library.cells import desc, of_kind
from onslew.views.libwriter import lib_path

from arcbench import PARTNER, TABLES, bench, points, problems, table_values, tol

DELAY = [c for c in of_kind("combinational") if desc(c).get("delay_cell")] or [None]
CORNERS_ACC = ("typ_1p20V_25C", "slow_1p08V_125C")
@pytest.fixture(scope="module")
def measured(spice):
    out = {}

    def get(cell, corner):
        if (cell, corner) not in out:
            lib = L.read(lib_path(corner))
            pts = points(lib)
            ours = {}
            for p, (x, y) in pts.items():
                sim = bench(cell, spice[cell], corner, x, y, lib, tag=p.replace("-", ""))
                for n in TABLES:
                    ours[(p, n)] = sim[n]
            out[(cell, corner)] = (table_values(lib, cell, pts), ours)
        return out[(cell, corner)]
    return get


@pytest.mark.parametrize("corner", CORNERS_ACC)
@pytest.mark.parametrize("cell", DELAY)
def test_delay_matches_liberty(measured, cell, corner):
    assert cell, "no cell says delay_cell: true"
    vals, ours = measured(cell, corner)
    assert problems(vals, ours) == [], problems(vals, ours)
    print(f"{cell} {corner}: " + "; ".join(f"{p} {n} {ours[(p, n)]:.4f}/{vals[(p, n)]:.4f}"
                                          for p, n in sorted(ours)))
    # each entry just past the tolerance, either way
    for k, o in ours.items():
        for sign in (1, -1):
            bad = dict(vals)
            bad[k] = o + sign * 1.01 * tol(o)
            assert problems(bad, ours), f"{k} off by {sign * 1.01:+.2f} x the tolerance not caught"
    # rise and fall swapped (every point): caught where ours differ by more than twice the
    # tolerance; where they do not, a swap cannot show and that is printed
    swapped = {(p, n): vals[(p, PARTNER[n])] for (p, n) in vals}
    distinct = [(p, n) for (p, n) in ours
                if abs(ours[(p, n)] - ours[(p, PARTNER[n])]) > tol(ours[(p, n)]) + tol(ours[(p, PARTNER[n])])]
    if distinct:
        assert problems(swapped, ours), "rise and fall swapped not caught"
    else:
        print(f"  {cell} {corner}: rise and fall within tolerance of each other everywhere")
    # a factor of 2 on the centre's delays
    for n in ("cell_rise", "cell_fall"):
        for f in (2.0, 0.5):
            bad = dict(vals)
            bad[("centre", n)] = vals[("centre", n)] * f
            assert problems(bad, ours)


# ---------------------------------------------------------------- lib/REPORT.md and the picture
def section_rows(text):
    """{(corner, cell): [numbers]} of REPORT.md's delay-cell tables."""
    import re
    out, corner = {}, None
    for line in text.splitlines():
        m = re.match(r"## (\S+) \(delay cells\)$", line)
        if m:
            corner = m.group(1)
            continue
        if line.startswith("#"):
            corner = None
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if corner and len(cols) > 2 and cols[0] not in ("cell",) and not cols[0].startswith("---"):
            out[(corner, cols[0])] = [float(x) for x in cols[1:]]
    return out


def own_figures(lib, cell):
    """Area, centre delay (mean of rise and fall), delay per um2, input cap, internal energy,
    leakage: read here from the Liberty (the centre is on the grid of every table here)."""
    from onslew.views.verilog import POINT
    c = lib.one("cell", cell)
    pins = {p.attr("direction", "").strip('"'): p for p in c.sub("pin")}
    t = pins["output"].one("timing")
    i, j = POINT
    d = (L.table(t.one("cell_rise"))[2][i][j] + L.table(t.one("cell_fall"))[2][i][j]) / 2
    pw = pins["output"].one("internal_power")
    e = (L.table(pw.one("rise_power"))[2][i][j] + L.table(pw.one("fall_power"))[2][i][j]) / 2
    a = float(c.attr("area"))
    return [a, d, d / a, float(pins["input"].attr("capacitance")), e,
            float(c.attr("cell_leakage_power"))]


def test_report_section_holds_the_liberty_figures():
    from onslew import ROOT
    from onslew.reports.dlyreport import CORNERS_R, cells, family
    from onslew.pdk.kit import KIT_LIB, kit_path
    assert cells(), "no cell says delay_cell: true"
    text = (ROOT / "lib" / "REPORT.md").read_text()
    rows = section_rows(text)
    for corner in CORNERS_R:
        libs = {"ours": L.read(lib_path(corner)), "kit": L.read(kit_path(KIT_LIB.format(corner=corner)))}
        for c in cells() + family():
            lib = libs["ours" if c in cells() else "kit"]
            got = rows[(corner, c)][:6]
            want = own_figures(lib, c)
            assert all(L.close(g, w, 1e-5, 0) for g, w in zip(got, want)), (corner, c, got, want)
    # a REPORT.md whose first delay figure is altered by 2 % either way is caught
    import re
    first = cells()[0]
    for f in (1.02, 0.98):
        def alter(m):
            cols = m.group(0).split("|")
            cols[3] = f" {float(cols[3]) * f:.6g} "
            return "|".join(cols)
        bad = re.sub(rf"^\| {first} \|.*$", alter, text, count=1, flags=re.M)
        assert bad != text
        got = section_rows(bad)[(CORNERS_R[0], first)][:6]
        want = own_figures(L.read(lib_path(CORNERS_R[0])), first)
        assert not all(L.close(g, w, 1e-5, 0) for g, w in zip(got, want)), f


def test_goal_gate_just_past():
    """Delay per um2 at 1.01 x the kit's best meets the goal, at 0.99 x it does not."""
    import onslew.reports.dlyreport as D
    if not D.cells():
        pytest.fail("no cell says delay_cell: true")
    figs = D.figures()
    k, best = D.best_kit(figs)
    for f, met in ((1.01, True), (0.99, False)):
        fake = {corner: {c: dict(v) for c, v in cs.items()} for corner, cs in figs.items()}
        for c in D.cells():
            fake[D.CORNERS_R[0]][c]["per_um2"] = best * f
        assert all(v[2] == met for v in D.verdicts(fake)), (f, D.verdicts(fake))


def test_picture_is_current(tmp_path):
    """lib/delay_cells.png is what onslew.reports.dlyreport draws now (the same bytes), its curves are
    the Liberty's (read here), and a picture of altered data differs."""
    from onslew import ROOT
    import onslew.reports.dlyreport as D
    from onslew.views.verilog import POINT
    assert D.cells(), "no cell says delay_cell: true"
    committed = ROOT / "lib" / "delay_cells.png"
    assert committed.exists(), "lib/delay_cells.png is not committed: python3 -m onslew.reports.dlyreport"
    fresh = D.plot(tmp_path / "fresh.png")
    assert fresh.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert fresh.read_bytes() == committed.read_bytes(), "lib/delay_cells.png is stale"
    data = D.plot_data()
    assert set(data) == set(D.cells() + D.family())
    lib = L.read(lib_path(D.PLOT_CORNER))
    for c in D.cells():
        t = [p for p in lib.one("cell", c).sub("pin") if p.attr("direction", "").strip('"') == "output"][0].one("timing")
        r, f = L.table(t.one("cell_rise")), L.table(t.one("cell_fall"))
        assert data[c][0] == list(r[1])
        assert data[c][1] == pytest.approx([(a + b) / 2 for a, b in zip(r[2][POINT[0]], f[2][POINT[0]])])
    orig = D.plot_data
    try:
        D.plot_data = lambda lib_dir=None, corner=D.PLOT_CORNER: {
            n: (x, [v * 1.05 for v in y]) for n, (x, y) in orig(lib_dir, corner).items()}
        altered = D.plot(tmp_path / "altered.png")
    finally:
        D.plot_data = orig
    assert altered.read_bytes() != committed.read_bytes()
