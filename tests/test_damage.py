"""onslew.library.damage on a small cell drawn here, and on small LEF and Liberty texts written here (no
kit tool runs): each fault changes what it says and nothing else, and a fault that finds nothing
to damage is an error, never a silent copy. (That each cell.yaml fault is caught by its steps:
test_cells.)"""
import gdstk
import pytest

from onslew.library import damage as D
from onslew.layout.builder import CellBuilder
from onslew.pdk.rules import R, layer
from onslew.tools.runs import run_dir
from onslew.pdk.template import T

pytestmark = pytest.mark.kitfree    # reads only the repository: runs without the kit

NAME = "dmg_two_gates"


def two_gates():
    """Two poly pads with a contact each, under the pin bars A (site 1) and B (site 3), a Metal1
    wire W, a diffusion contact; marks on the contact and on the wire."""
    c = CellBuilder(NAME, 5)
    c.frame()
    a, h = R["Cnt_a"], T.pin_w / 2
    pad = a / 2 + R["Cnt_d"]
    ya = T.track_y(5)
    for k, pin in ((1, "A"), (3, "B")):
        x = T.x_site(k)
        c.rect("GatPoly.drawing", x - pad, ya - pad, x + pad, ya + pad)
        c.contacts(x - a / 2, x + a / 2, ya - a / 2, ya + a / 2)
        c.pin(pin, x - h, T.track_y(3) - h, x + h, T.track_y(7) + h)
    x0 = T.x_site(0) - a / 2
    c.rect("Activ.drawing", x0 - R["Cnt_c"], T.n_lo, x0 + a + R["Cnt_c"], T.n_lo + 0.74)
    box = c.contacts(x0, x0 + a, T.n_lo + R["Cnt_c"], T.n_lo + R["Cnt_c"] + a)[0]
    c.mark("D_contact", "Cont.drawing", box)
    yw = T.track_y(9)
    c.rect("Metal1.drawing", T.x_site(0), yw - h, T.x_site(4), yw + h)
    c.mark("W_cut", "Metal1.drawing", (T.x_site(2) - h, yw - h, T.x_site(2) + h, yw + h))
    return c


def _drawn(monkeypatch, b, folder):
    """(builder, its GDS, a run folder): the cell b written, its marks what onslew.library.damage sees."""
    monkeypatch.setattr(D, "_marks", lambda name: b.marks)
    d = run_dir("test_damage", folder)
    p = d / f"{b.name}.gds"
    b.library().write_gds(str(p))
    return b, p, d


@pytest.fixture
def cell(monkeypatch):
    return _drawn(monkeypatch, two_gates(), "cell")


def shapes(gds, lname):
    c = {x.name: x for x in gdstk.read_gds(str(gds)).cells}[NAME]
    ly = layer(lname)
    return [p for p in c.polygons if (p.layer, p.datatype) == ly]


def centres(polys):
    return sorted((round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3),
                   round((p.bounding_box()[0][1] + p.bounding_box()[1][1]) / 2, 3)) for p in polys)


def entry(what, **args):
    return {"what": what, "args": args, "caught_by": [], "target": D.FAULTS[what][1]}


def test_remove_poly_contact_only_under_the_pin(cell):
    _, p, d = cell
    before = centres(shapes(p, "Cont.drawing"))
    out = D.apply(NAME, entry("remove_poly_contact", pin="A"), p, d / "a.gds")
    after = centres(shapes(out, "Cont.drawing"))
    gone = sorted(set(before) - set(after))
    assert len(gone) == 1 and len(after) == len(before) - 1
    assert abs(gone[0][0] - T.x_site(1)) < 1e-6          # A's, not B's nor the diffusion contact


def test_remove_contact_in_the_mark(cell):
    b, p, d = cell
    out = D.apply(NAME, entry("remove_contact", mark="D_contact"), p, d / "c.gds")
    before, after = centres(shapes(p, "Cont.drawing")), centres(shapes(out, "Cont.drawing"))
    box = b.marks["D_contact"][1]
    assert sorted(set(before) - set(after)) == [(round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3))]


def test_cut_net_leaves_a_gap(cell):
    b, p, d = cell
    out = D.apply(NAME, entry("cut_net", mark="W_cut"), p, d / "w.gds")
    _, box = b.marks["W_cut"]
    area = lambda ps: sum(x.area() for x in ps)  # noqa: E731
    m_before, m_after = shapes(p, "Metal1.drawing"), shapes(out, "Metal1.drawing")
    assert area(m_before) - area(m_after) == pytest.approx((box[2] - box[0]) * (box[3] - box[1]))
    assert len(m_after) == len(m_before) + 1                # the wire is two pieces now


def test_m1_spacing_cut_and_swap_labels(cell):
    _, p, d = cell
    out = D.apply(NAME, entry("m1_spacing_cut", pin="B"), p, d / "s.gds")
    assert len(shapes(out, "Metal1.drawing")) == len(shapes(p, "Metal1.drawing")) + 1
    out = D.apply(NAME, entry("swap_labels", pins=["A", "B"]), p, d / "l.gds")
    c = {x.name: x for x in gdstk.read_gds(str(out)).cells}[NAME]
    lab = {lb.text: lb.origin[0] for lb in c.labels}
    assert abs(lab["B"] - T.x_site(1)) < 1e-6 and abs(lab["A"] - T.x_site(3)) < 1e-6


@pytest.mark.parametrize("rail, wide", [("VDD", False), ("VSS", True)])
def test_rail_gap(cell, rail, wide):
    """The rail is cut across, in its drawing and its pin shapes, by one grid step under M1.b
    (or exactly M1.b with wide); the label stays on a pin shape; the LEF writer then refuses
    the rail, and takes the undamaged cell."""
    from onslew.views.lef import check_rails
    from onslew.pdk.rules import grid
    b, p, d = cell
    out = D.apply(NAME, entry("rail_gap", rail=rail, wide=wide), p, d / f"rail_{rail}.gds")
    want = R["M1_b"] if wide else R["M1_b"] - grid()
    for lname in ("Metal1.drawing", "Metal1.pin"):
        yc = T.H if rail == "VDD" else 0.0
        pieces = sorted(q.bounding_box() for q in shapes(out, lname)
                        if abs((q.bounding_box()[0][1] + q.bounding_box()[1][1]) / 2 - yc) < 1e-6
                        and q.bounding_box()[1][1] - q.bounding_box()[0][1] > T.rail_w - 1e-6)
        assert len(pieces) == 2, (lname, pieces)
        assert pieces[1][0][0] - pieces[0][1][0] == pytest.approx(want), (lname, pieces)
    check_rails(NAME, shapes_of(p), b.w)
    with pytest.raises(ValueError, match=f"the {rail} rail .* breaks abutment"):
        check_rails(NAME, shapes_of(out), b.w)


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_rail_narrower(cell, rail):
    """The rail's drawing and pin shapes lose 10 nm on their inner edge; the other rail and every
    other shape stay; the template check then names the rail."""
    from onslew.layout.rowcheck import cell_problems
    _, p, d = cell
    out = D.apply(NAME, entry("rail_narrower", rail=rail, by=0.01), p, d / f"narrow_{rail}.gds")
    yc = T.H if rail == "VDD" else 0.0
    for lname in ("Metal1.drawing", "Metal1.pin"):
        before = sorted(q.bounding_box() for q in shapes(p, lname))
        after = sorted(q.bounding_box() for q in shapes(out, lname))
        changed = [a for a in after if a not in before]
        assert len(changed) == 1 and len(after) == len(before), (lname, changed)
        (_, y0), (_, y1) = changed[0]
        assert y1 - y0 == pytest.approx(T.rail_w - 0.01)
        assert (y0 == pytest.approx(yc - T.rail_w / 2)) if rail == "VSS" else (y1 == pytest.approx(yc + T.rail_w / 2))
    assert cell_problems(p, NAME) == []
    assert any(x.startswith(f"rail: {rail} pin") for x in cell_problems(out, NAME)), cell_problems(out, NAME)


@pytest.mark.parametrize("by", [0.005, -0.005])
def test_rail_one_grid_step_off_is_off_the_template(cell, by):
    """A rail one grid step narrower or wider than the template is off it (the template check
    wants the rail exactly)."""
    from onslew.layout.rowcheck import cell_problems
    _, p, d = cell
    out = D.apply(NAME, entry("rail_narrower", rail="VSS", by=by), p, d / f"step_{by}.gds")
    assert [x for x in cell_problems(out, NAME) if x.startswith("rail: VSS")], cell_problems(out, NAME)


def test_nwell_moved_and_pin_off_site(cell):
    from onslew.layout.rowcheck import cell_problems
    _, p, d = cell
    out = D.apply(NAME, entry("nwell_moved", by=0.05), p, d / "nw.gds")
    (a,), (b,) = shapes(p, "NWell.drawing"), shapes(out, "NWell.drawing")
    assert b.bounding_box()[0][1] == pytest.approx(a.bounding_box()[0][1] - 0.05)
    assert [x for x in cell_problems(out, NAME) if x.startswith("nwell")], cell_problems(out, NAME)
    out = D.apply(NAME, entry("pin_off_site", pin="B", by=0.1), p, d / "pin.gds")
    c = {x.name: x for x in gdstk.read_gds(str(out)).cells}[NAME]
    lab = {lb.text: lb.origin[0] for lb in c.labels}
    assert lab["B"] == pytest.approx(T.x_site(3) + 0.1) and lab["A"] == pytest.approx(T.x_site(1))
    assert [x for x in cell_problems(out, NAME) if "B bar" in x and "not a site centre" in x]
    assert not [x for x in cell_problems(out, NAME) if "A bar" in x]


def test_tap_without_ntap(monkeypatch):
    """The tap loses its Activ inside the NWell and the contacts on it, and nothing else."""
    from onslew.library.cells import tap
    from onslew.library.loader import load
    b = load(tap())
    b, p, d = _drawn(monkeypatch, b, "tap")
    out = D.apply(b.name, entry("tap_without_ntap"), p, d / "notap.gds")
    c0 = {x.name: x for x in gdstk.read_gds(str(p)).cells}[b.name]
    c1 = {x.name: x for x in gdstk.read_gds(str(out)).cells}[b.name]

    def on(c, lname):
        return sorted(q.bounding_box() for q in c.polygons if (q.layer, q.datatype) == layer(lname))
    gone = [a for a in on(c0, "Activ.drawing") if a not in on(c1, "Activ.drawing")]
    assert len(gone) == 1 and gone[0][0][1] > T.y_nw, gone
    assert len(on(c1, "Cont.drawing")) < len(on(c0, "Cont.drawing"))
    assert on(c1, "Metal1.drawing") == on(c0, "Metal1.drawing")
    with pytest.raises(ValueError, match="no Activ inside its NWell"):
        D.apply(b.name, entry("tap_without_ntap"), out, d / "again.gds")


def shapes_of(gds):
    from onslew.views.lef import shapes
    return shapes(gds, NAME)["pins"]


def test_rail_gap_wants_a_rail(cell):
    _, p, d = cell
    with pytest.raises(ValueError, match="cuts VDD or VSS"):
        D.apply(NAME, entry("rail_gap", rail="A"), p, d / "x.gds")


LONG = "dmg_long_gate"


def long_gate():
    """A poly strip four times Gat.a1 long across an NMOS Activ, with end caps; two Metal1 bars
    a gap apart. Marks: the channel (GatPoly) and the gap (Metal1)."""
    c = CellBuilder(LONG, 5)
    c.frame()
    L = 4 * R["Gat_a1"]
    x0, y0, y1 = T.x_site(2) - L / 2, T.n_lo, T.n_lo + 1.0
    c.rect("Activ.drawing", x0 - 0.5, y0, x0 + L + 0.5, y1)
    c.rect("GatPoly.drawing", x0, y0 - R["Gat_c"], x0 + L, y1 + R["Gat_c"])
    c.mark("long_gate", "GatPoly.drawing", (x0, y0, x0 + L, y1))
    yw, h = T.track_y(9), T.pin_w / 2
    c.rect("Metal1.drawing", T.x_site(0), yw - h, T.x_site(1), yw + h)
    c.rect("Metal1.drawing", T.x_site(3), yw - h, T.x_site(4), yw + h)
    c.mark("gap", "Metal1.drawing", (T.x_site(1), yw - h, T.x_site(3), yw + h))
    return c


@pytest.fixture
def longcell(monkeypatch):
    return _drawn(monkeypatch, long_gate(), "long")


def _cell_shapes(gds, name, lname):
    c = {x.name: x for x in gdstk.read_gds(str(gds)).cells}[name]
    ly = layer(lname)
    return [p for p in c.polygons if (p.layer, p.datatype) == ly]


def test_gate_at_min_length(longcell):
    """Inside the channel only a Gat.a1 strip is left, centred; the end caps stay."""
    b, p, d = longcell
    out = D.apply(LONG, entry("gate_at_min_length", mark="long_gate"), p, d / "short.gds")
    _, box = b.marks["long_gate"]
    chan = gdstk.rectangle(box[:2], box[2:])
    poly = _cell_shapes(out, LONG, "GatPoly.drawing")
    inside = gdstk.boolean(poly, chan, "and")
    assert len(inside) == 1
    (x0, y0), (x1, y1) = inside[0].bounding_box()
    assert x1 - x0 == pytest.approx(R["Gat_a1"]) and (y0, y1) == pytest.approx((box[1], box[3]))
    assert (x0 + x1) / 2 == pytest.approx((box[0] + box[2]) / 2, abs=grid_step())
    outside = gdstk.boolean(_cell_shapes(p, LONG, "GatPoly.drawing"), chan, "not")
    after = gdstk.boolean(poly, chan, "not")
    assert sum(q.area() for q in after) == pytest.approx(sum(q.area() for q in outside))


def test_gate_at_min_length_refuses_a_short_gate(longcell, monkeypatch):
    b, p, d = longcell
    lname, box = b.marks["long_gate"]
    monkeypatch.setattr(D, "_marks", lambda name: {"g": (lname, (box[0], box[1], box[0] + R["Gat_a1"], box[3]))})
    with pytest.raises(ValueError, match="no damage"):
        D.apply(LONG, entry("gate_at_min_length", mark="g"), p, d / "x.gds")


def test_bridge_joins_the_two_bars(longcell):
    b, p, d = longcell
    out = D.apply(LONG, entry("bridge", mark="gap"), p, d / "bridge.gds")
    yw = T.track_y(9)
    bars = [q for q in gdstk.boolean(_cell_shapes(out, LONG, "Metal1.drawing"), [], "or")
            if abs((q.bounding_box()[0][1] + q.bounding_box()[1][1]) / 2 - yw) < 1e-6]
    assert len(bars) == 1 and bars[0].bounding_box()[0][0] == pytest.approx(T.x_site(0))
    assert bars[0].bounding_box()[1][0] == pytest.approx(T.x_site(4))


def grid_step():
    from onslew.pdk.rules import grid
    return grid()


def test_cdl_like(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
                   "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=200.00n ng=1\n.ENDS\n")
    out = D.apply("x", entry("cdl_like", device="MN0", like="MP0"), cdl, tmp_path / "y.cdl")
    assert "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.12u l=200.00n ng=1" in out.read_text()
    assert "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=200.00n ng=1" in out.read_text()


@pytest.mark.parametrize("what, args, says", [
    ("remove_poly_contact", {"pin": "VDD"}, "no poly contact under the VDD bar"),
    ("remove_poly_contact", {"pin": "Q"}, "no Metal1 pin shape under a label Q"),
    ("remove_contact", {"mark": "W_cut"}, "no Cont inside mark W_cut"),
    ("cut_net", {"mark": "nowhere"}, "records no mark nowhere"),
    ("swap_labels", {"pins": ["A", "Q"]}, "lacks a label of ['Q']"),
])
def test_nothing_to_damage_is_an_error(cell, what, args, says):
    _, p, d = cell
    with pytest.raises(ValueError) as e:
        D.apply(NAME, entry(what, **args), p, d / "x.gds")
    assert says in str(e.value)


def test_cdl_like_errors(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".SUBCKT x A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n.ENDS\n")
    with pytest.raises(ValueError, match="no device line MP9"):
        D.apply("x", entry("cdl_like", device="MN0", like="MP9"), cdl, tmp_path / "y.cdl")
    with pytest.raises(ValueError, match="no damage"):
        D.apply("x", entry("cdl_like", device="MN0", like="MN0"), cdl, tmp_path / "y.cdl")


# -- view faults: a copy of a LEF or Liberty text written here ------------------------------------

LEF_TEXT = """MACRO {name}
  SIZE 1.440 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.735 1.305 3.465 ;
        RECT 1.095 4.000 1.305 4.400 ;
    END
  END A
  PIN Y
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.550 0.345 4.470 ;
    END
  END Y
  PIN Z
  END Z
END {name}
"""


def test_lef_pin_moved(tmp_path):
    """Only the first RECT of the pin moves, by one site width to the right; the same pin of
    another MACRO stays."""
    src = tmp_path / "a.lef"
    src.write_text(LEF_TEXT.format(name="other") + LEF_TEXT.format(name=NAME))
    out = D.apply(NAME, entry("lef_pin_moved", pin="A"), src, tmp_path / "b.lef")
    before, after = src.read_text().splitlines(), out.read_text().splitlines()
    changed = [(k, b) for k, (a, b) in enumerate(zip(before, after)) if a != b]
    assert len(before) == len(after) and len(changed) == 1, changed
    (k, b), = changed
    assert k == len(LEF_TEXT.splitlines()) + 6, changed          # MACRO NAME's A, first RECT
    x0, y0, x1, y1 = (float(v) for v in b.split()[1:5])
    assert (x0, x1) == pytest.approx((1.095 + T.W, 1.305 + T.W)) and (y0, y1) == (0.735, 3.465)
    assert b.startswith("        RECT ") and b.endswith(" ;")


@pytest.mark.parametrize("cell, pin, says", [
    ("nocell", "A", "no MACRO nocell"),
    (NAME, "Q", f"MACRO {NAME} has no PIN Q (pins: A, Y, Z)"),
    (NAME, "Z", f"MACRO {NAME} PIN Z has no RECT"),
])
def test_lef_pin_moved_finds_nothing(tmp_path, cell, pin, says):
    src = tmp_path / "a.lef"
    src.write_text(LEF_TEXT.format(name=NAME))
    with pytest.raises(ValueError) as e:
        D.apply(cell, entry("lef_pin_moved", pin=pin), src, tmp_path / "b.lef")
    assert says in str(e.value) and not (tmp_path / "b.lef").exists()


CELL_TEXT = """
  cell (%s) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "1.0, 2.0", \\
            "3.0, 4.0" \\
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "%s", \\
            "%s" \\
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ("7.0, 8.0", "9.0, 10.0");
        }
      }
    }
  }
"""


FALL = ("0.5, 0.25", "1.0, 2.5")         # the rows of the cells' first cell_fall


def liberty(*cells):
    """A Liberty text of the cells [(name, rows of its first cell_fall)]."""
    return "library (t) {" + "".join(CELL_TEXT % (n, *rows) for n, rows in cells) + "}\n"


def _tables(path, cell):
    from onslew.pdk import liberty as L
    pin = L.read(path).one("cell", cell).one("pin", "Y")
    return [(t.attr("related_pin"), g.kind, L.table(g)) for t in pin.sub("timing") for g in t.groups]


def test_liberty_delay_halved(tmp_path):
    """Every entry of the cell's first cell_fall group is halved; its indices, the other tables
    and the same table of the cell's other arc stay."""
    src = tmp_path / "a.lib"
    src.write_text(liberty(("other", FALL), (NAME, FALL)))
    out = D.apply(NAME, entry("liberty_delay_halved", table="cell_fall"), src, tmp_path / "b.lib")
    before, after = _tables(src, NAME), _tables(out, NAME)
    assert _tables(out, "other") == _tables(src, "other")
    assert [x for x in zip(before, after) if x[0] != x[1]] == [(
        ("A", "cell_fall", ([0.1, 0.2], [0.01, 0.02], [[0.5, 0.25], [1.0, 2.5]])),
        ("A", "cell_fall", ([0.1, 0.2], [0.01, 0.02], [[0.25, 0.125], [0.5, 1.25]])))]


@pytest.mark.parametrize("cell, table, says", [
    ("nocell", "cell_fall", "no cell (nocell)"),
    (NAME, "fall_transition", f"cell ({NAME}) has no fall_transition group"),
    (NAME, "timing", f"{NAME} timing holds groups: not a table"),
])
def test_liberty_delay_halved_finds_nothing(tmp_path, cell, table, says):
    src = tmp_path / "a.lib"
    src.write_text(liberty((NAME, FALL)))
    with pytest.raises(ValueError) as e:
        D.apply(cell, entry("liberty_delay_halved", table=table), src, tmp_path / "b.lib")
    assert says in str(e.value) and not (tmp_path / "b.lib").exists()


def test_liberty_delay_halved_of_zeros_is_no_damage(tmp_path):
    src = tmp_path / "a.lib"
    src.write_text(liberty((NAME, ("0, 0.0", "0.000, 0"))))
    with pytest.raises(ValueError, match="scaling it is no damage"):
        D.apply(NAME, entry("liberty_delay_halved", table="cell_fall"), src, tmp_path / "b.lib")


def test_liberty_delay_scaled(tmp_path):
    """Doubled: every entry of the cell's first cell_fall group times 2, the rest as it was; a
    factor of 1, 0, a negative one or not a number is an error, nothing written."""
    src = tmp_path / "a.lib"
    src.write_text(liberty(("other", FALL), (NAME, FALL)))
    out = D.apply(NAME, entry("liberty_delay_scaled", table="cell_fall", factor=2), src, tmp_path / "b.lib")
    assert _tables(out, "other") == _tables(src, "other")
    before, after = _tables(src, NAME), _tables(out, NAME)
    assert [(x[0], y[2][2]) for x, y in zip(before, after) if x != y] == [("A", [[1.0, 0.5], [2.0, 5.0]])]
    for bad in (1, 0, -2, "2", True):
        with pytest.raises(ValueError, match="factor must be a positive number other than 1"):
            D.apply(NAME, entry("liberty_delay_scaled", table="cell_fall", factor=bad), src, tmp_path / "c.lib")
        assert not (tmp_path / "c.lib").exists()


def test_view_fault_takes_no_top(tmp_path):
    src = tmp_path / "a.lef"
    src.write_text(LEF_TEXT.format(name=NAME))
    with pytest.raises(ValueError, match="has no top cell"):
        D.apply(NAME, entry("lef_pin_moved", pin="A"), src, tmp_path / "b.lef", top="x")
