"""The row template: TEMPLATE.md's figures match onslew.pdk.template.T, the picture exists, T's
invariants hold, and every built cell keeps the template (boundary, rails, pin bars, wells).
Each check is also run on a damaged input to show it fails."""
import dataclasses
import importlib.util
import struct

import pytest

from onslew.library.cells import names
from onslew.layout.builder import CellBuilder
from onslew import ROOT
from onslew.pdk.rules import R, pitch, template_choices
from onslew.layout.rowcheck import cell_problems
from onslew.tools.runs import run_dir
from onslew.pdk.template import T


def _doc_module():
    spec = importlib.util.spec_from_file_location("make_template_doc", ROOT / "tech" / "make_template_doc.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


mk = _doc_module()


# -- the figures table --------------------------------------------------------------------------
@pytest.mark.kitfree
def test_figures_table_matches_T():
    text = (ROOT / "tech" / "TEMPLATE.md").read_text()
    assert mk.read_block(text, mk.BEGIN, mk.END) == mk.figures_block(T), \
        "tech/TEMPLATE.md is stale: run python3 tech/make_template_doc.py"


@pytest.mark.kitfree
def test_figures_table_notices_a_changed_template(monkeypatch):
    """tech/template.yaml moves the NWell edge up one Metal1 pitch: T follows, the doc is stale."""
    import onslew.pdk.template as tm
    choices = dict(template_choices(), nwell_edge_pitches=template_choices()["nwell_edge_pitches"] + 1)
    monkeypatch.setattr(tm, "template_choices", lambda: choices)
    monkeypatch.setattr(mk, "template_choices", lambda: choices)
    t2 = tm.build_template()
    assert t2.y_nw != T.y_nw
    text = (ROOT / "tech" / "TEMPLATE.md").read_text()
    assert mk.read_block(text, mk.BEGIN, mk.END) != mk.figures_block(t2)


@pytest.mark.kitfree
def test_figures_table_refuses_a_figure_its_rule_does_not_give():
    with pytest.raises(ValueError, match="n_lo"):
        mk.figures_block(dataclasses.replace(T, n_lo=T.n_lo - 0.05))


# -- the picture --------------------------------------------------------------------------------
def png_problems(path):
    if not path.exists():
        return ["missing"]
    data = path.read_bytes()
    out = []
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        return ["not a PNG"]
    w, h = struct.unpack(">II", data[16:24])
    if not (200 <= w <= 4000 and 200 <= h <= 4000):
        out.append(f"size {w}x{h}")
    if len(data) > 200_000:
        out.append(f"{len(data)} bytes (> 200 kB)")
    return out


@pytest.mark.kitfree
def test_picture_is_a_png():
    assert png_problems(ROOT / "tech" / "template.png") == []


@pytest.mark.kitfree
def test_picture_check_fails_on_a_non_png():
    d = run_dir("template", "test_template_png")
    bad = d / "bad.png"
    bad.write_text("not a picture")
    assert png_problems(bad) == ["not a PNG"]
    assert png_problems(d / "none.png") == ["missing"]


# -- invariants of T ----------------------------------------------------------------------------
def template_problems(t):
    out = []
    c = template_choices()
    if t.tracks != 12 or abs(t.H - 12 * pitch("Metal1")) > 1e-9:
        out.append(f"H {t.H} is not 12 x Metal1 pitch {pitch('Metal1')}")
    if abs(t.W - pitch("Metal2")) > 1e-9:
        out.append(f"W {t.W} is not the Metal2 pitch {pitch('Metal2')}")
    if any(abs(t.x_site(k) - (t.W / 2 + k * t.W)) > 1e-9 for k in range(8)):
        out.append("site centres are not W/2 + k W")
    order = [0, t.n_lo, t.n_hi, t.y_nw, t.p_lo, t.p_hi, t.psd_top, t.H, t.nw_top]
    if order != sorted(order) or len(set(order)) != len(order):
        out.append(f"bands out of order: {order}")
    if t.ptap_psd_h + max(R["pSD_d"], R["pSD_j"]) > t.n_lo + 1e-9:
        out.append("a ptap strip under VSS would crowd the NMOS band")
    if t.psd_top + max(R["pSD_d1"], R["Cnt_g1"] - R["Cnt_c"]) > t.H - t.tap_act_h + 1e-9:
        out.append("the pSD band would crowd an ntap strip under VDD")
    if c["site"] != t.site:
        out.append("site name")
    return out


@pytest.mark.kitfree
def test_T_invariants():
    assert template_problems(T) == []


@pytest.mark.parametrize("damage", [dict(H=5.0), dict(W=0.42), dict(n_hi=T.p_lo + 0.1),
                                    dict(n_lo=T.n_lo - 0.05), dict(psd_top=T.psd_top + 0.05)])
@pytest.mark.kitfree
def test_T_invariants_fail_on_damage(damage):
    assert template_problems(dataclasses.replace(T, **damage)) != []


# -- invariants of every built cell -------------------------------------------------------------
@pytest.mark.parametrize("cell", names())
def test_every_built_cell_keeps_the_template(cells, cell):
    assert cell_problems(cells[cell][1], cell) == []


@pytest.mark.parametrize("cell", names())
def test_every_built_cell_has_a_bar_for_each_pin(cells, cell):
    """The pin-bar check must have bars to look at: every pin of the hand CDL has one."""
    from onslew.library.netlist import pininfo
    assert set(pininfo(cell)) <= set(cells[cell][0].pins)


def _damaged(kind):
    """A small cell (frame + one A bar), drawn in the test, shape by shape, so that exactly one thing is wrong."""
    sites = 1.5 if kind == "width" else 3
    c = CellBuilder(f"ons_dmg_{kind}", sites)
    w, H = c.w, T.H
    hr = T.rail_w / 2 - (0.02 if kind == "rail_narrow" else 0)
    c.rect("prBoundary.boundary", 0, 0, w, H + (T.H / 12 if kind == "boundary" else 0))
    c.pin("VSS", 0, -hr, w - (T.W if kind == "rail_short" else 0), hr)
    dy = 0.01 if kind == "rail_off" else 0
    c.pin("VDD", 0, H - hr + dy, w, H + hr + dy)
    c.rect("NWell.drawing", -T.nw_ext, T.y_nw + (0.005 if kind == "nwell" else 0), w + T.nw_ext, T.nw_top)
    c.rect("pSD.drawing", -T.psd_ext, T.y_nw, w + T.psd_ext, T.psd_top - (0.005 if kind == "psd" else 0))
    x = T.x_site(0 if kind == "width" else 1) + (0.05 if kind == "pin_off" else 0)
    half = T.pin_w / 2 - (0.005 if kind == "pin_narrow" else 0)
    c.pin("A", x - half, T.track_y(2), x + half, T.track_y(8))
    if kind == "pin_unlabelled":
        c.rect("Metal1.drawing", T.x_site(2) - T.pin_w / 2, T.track_y(2), T.x_site(2) + T.pin_w / 2, T.track_y(8))
        c.rect("Metal1.pin", T.x_site(2) - T.pin_w / 2, T.track_y(2), T.x_site(2) + T.pin_w / 2, T.track_y(8))
    return c


DAMAGE = {"none": None, "pin_off": "pin", "pin_narrow": "pin", "pin_unlabelled": "pin",
          "rail_narrow": "rail", "rail_short": "rail", "rail_off": "rail", "boundary": "boundary",
          "width": "width", "nwell": "nwell", "psd": "psd"}


@pytest.mark.parametrize("kind", sorted(DAMAGE))
@pytest.mark.kitfree
def test_cell_checks_fail_on_damage(kind):
    d = run_dir("template", f"test_template_dmg_{kind}")
    c = _damaged(kind)
    p = d / f"{c.name}.gds"
    c.library().write_gds(str(p))
    probs = cell_problems(p, c.name)
    kinds = {s.split(":")[0] for s in probs}
    if DAMAGE[kind] is None:
        assert probs == []
    else:
        assert kinds == {DAMAGE[kind]}, probs


# -- the tapped variant that TEMPLATE.md describes ----------------------------------------------
def test_tapped_inverter_fits_the_row_drc(kit):
    """The template doc's inverter plus a ptap under VSS and an ntap under VDD, nothing moved
    (tech/make_template_doc.py): kit DRC clean. The same with the ptap's pSD grown by one
    Metal1 pitch fraction toward the NMOS is not."""
    d = run_dir("template", "test_template_tapped")
    good = mk.tapped_inverter()
    gp = d / "good.gds"
    good.library().write_gds(str(gp))
    bad = mk.tapped_inverter(f"{good.name}_bad")
    gap = T.n_lo - T.ptap_psd_h
    bad.rect("pSD.drawing", 0, 0, bad.w, T.ptap_psd_h + gap / 2)
    bp = d / "bad.gds"
    bad.library().write_gds(str(bp))
    # one kit DRC run over both, a row each, far apart (onslew.layout.arrays.file_gallery)
    from onslew.pipeline.check import gallery_drc
    per = gallery_drc([("good", gp, good.name), ("bad", bp, bad.name)], "template")
    assert per["good"] == []
    assert per["bad"] != []
