"""Template documentation: the figures table in tech/TEMPLATE.md and the picture tech/template.png.

    python3 tech/make_template_doc.py            # rewrite the figures block and the picture
    python3 tech/make_template_doc.py --check    # also DRC/LVS the demo and the tapped inverter
                                                 # and write their results into TEMPLATE.md

Every figure is read from onslew.pdk.template.T; each row also recomputes the figure from the kit
rules it names (onslew.pdk.rules.R) and refuses to write a row whose formula disagrees with T, so
the explanation cannot drift from the code either. The demo (two rows sharing VDD) and the
tapped inverter are built under build/template_doc/ only.
"""
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from onslew import BUILD                                         # noqa: E402
from onslew.pdk.rules import R, down, pitch, snap, table, template_choices, up   # noqa: E402
from onslew.pdk.template import T                                    # noqa: E402

DOC = HERE / "TEMPLATE.md"
PNG = HERE / "template.png"
BEGIN, END = "<!-- figures:begin (tech/make_template_doc.py) -->", "<!-- figures:end -->"
CBEGIN, CEND = "<!-- checks:begin (tech/make_template_doc.py --check) -->", "<!-- checks:end -->"
DEMO_ROW = ["ons_tap", "ons_inv_1", "ons_fill_1", "ons_inv_1_tapped"]


def _r(name):
    """'Act_b' -> 'Act.b 0.21' (kit rule name and value)."""
    return f"{name.replace('_', '.', 1)} {R[name]:g}"


def figures(t=T):
    """Rows (figure, T field, value, set by, value recomputed from the rules)."""
    c = template_choices()
    m1p, m2p = pitch("Metal1"), pitch("Metal2")
    rows = [
        ("Row height H", "H", f"{c['tracks']} tracks (template.yaml) x Metal1 pitch {m1p:g} (tech LEF)",
         snap(c["tracks"] * m1p)),
        ("Site width W", "W", f"{c['site_pitches']} x Metal2 pitch {m2p:g} (tech LEF)",
         snap(c["site_pitches"] * m2p)),
        ("Metal1 rail width, centred on y = 0 (VSS) and y = H (VDD)", "rail_w",
         "choice (template.yaml), as the kit's rails", c["rail_width"]),
        ("Metal1 pin bar width (minimum)", "pin_w", f"{_r('V1_a')} + 2 x {_r('V1_c')}",
         up(R["V1_a"] + 2 * R["V1_c"])),
        ("Activ inset from the cell's left/right edge", "act_in", f"{_r('Act_b')} / 2", up(R["Act_b"] / 2)),
        ("GatPoly inset", "poly_in", f"{_r('Gat_b')} / 2", up(R["Gat_b"] / 2)),
        ("Metal1 inset (non-pin shapes)", "m1_in", f"{_r('M1_b')} / 2", up(R["M1_b"] / 2)),
        ("Tap Activ half height (strip centred on a rail)", "tap_act_h",
         f"{_r('Cnt_a')} / 2 + {_r('Cnt_c')}", up(R["Cnt_a"] / 2 + R["Cnt_c"])),
        ("ptap pSD half height", "ptap_psd_h",
         f"max(tap_act_h + {_r('pSD_c1')}, Cnt.a / 2 + {_r('Cnt_g2')})",
         up(max(t.tap_act_h + R["pSD_c1"], R["Cnt_a"] / 2 + R["Cnt_g2"]))),
        ("NWell and pSD lower edge y_nw", "y_nw",
         f"{c['nwell_edge_pitches']:g} Metal1 pitches (template.yaml)",
         snap(c["nwell_edge_pitches"] * m1p)),
        ("NWell upper edge (encloses the ntap)", "nw_top", f"H + tap_act_h + {_r('NW_e')}",
         up(t.H + t.tap_act_h + R["NW_e"])),
        ("pSD upper edge (clear of the ntap)", "psd_top",
         f"H - tap_act_h - max({_r('pSD_d1')}, {_r('Cnt_g1')} - Cnt.c)",
         down(t.H - t.tap_act_h - max(R["pSD_d1"], R["Cnt_g1"] - R["Cnt_c"]))),
        ("NWell beyond the cell's left/right edge", "nw_ext",
         f"max({_r('NW_c')} - act_in, {_r('NW_e')}) (edge PMOS; ntap strip reaching the edge)",
         up(max(R["NW_c"] - t.act_in, R["NW_e"]))),
        ("pSD beyond the cell's left/right edge", "psd_ext", f"{_r('pSD_c')} - act_in",
         up(max(0.0, R["pSD_c"] - t.act_in))),
        ("NMOS Activ band, lowest edge", "n_lo", f"ptap_psd_h + max({_r('pSD_d')}, {_r('pSD_j')})",
         up(t.ptap_psd_h + max(R["pSD_d"], R["pSD_j"]))),
        ("NMOS Activ band, highest edge", "n_hi", f"y_nw - max({_r('NW_d')}, pSD.j)",
         down(t.y_nw - max(R["NW_d"], R["pSD_j"]))),
        ("PMOS Activ band, lowest edge", "p_lo", f"y_nw + max(NW.c, {_r('pSD_i')}, pSD.c)",
         up(t.y_nw + max(R["NW_c"], R["pSD_i"], R["pSD_c"]))),
        ("PMOS Activ band, highest edge", "p_hi", "psd_top - max(pSD.i, pSD.c)",
         down(t.psd_top - max(R["pSD_i"], R["pSD_c"]))),
        ("Metal1 signal shapes, lowest edge", "m1_lo", "rail_w / 2 + M1.b", up(t.rail_w / 2 + R["M1_b"])),
        ("Metal1 signal shapes, highest edge", "m1_hi", "H - rail_w / 2 - M1.b",
         down(t.H - t.rail_w / 2 - R["M1_b"])),
    ]
    return [(f, k, getattr(t, k), how, v) for f, k, how, v in rows]


def tracks(t=T):
    """The 13 Metal1 track lines of a row: (k, y, use). A horizontal wire of the tech LEF's
    Metal1 width is usable on a line when it stays inside [m1_lo, m1_hi]."""
    w = table()["routing"]["Metal1"]["width"]
    out = []
    for k in range(t.tracks + 1):
        y = t.track_y(k)
        if k == 0 or k == t.tracks:
            use = "VSS rail" if k == 0 else "VDD rail"
        elif snap(y - w / 2) >= t.m1_lo and snap(y + w / 2) <= t.m1_hi:
            use = "usable"
        else:
            use = "blocked (closer than M1.b to a rail)"
        out.append((k, y, use))
    return out


def figures_block(t=T):
    """The generated Markdown between the figures markers."""
    lines = ["| Figure | `T.` | um | Set by |", "|---|---|---|---|"]
    for f, k, v, how, again in figures(t):
        if abs(v - again) > 1e-9:
            raise ValueError(f"T.{k} = {v} but its stated rule gives {again}: fix the table or the template")
        lines.append(f"| {f} | `{k}` | {v:g} | {how} |")
    lines.append(f"| Widest single-finger NMOS | `n_hi - n_lo` | {snap(t.n_hi - t.n_lo):g} | NMOS band |")
    lines.append(f"| Widest single-finger PMOS | `p_hi - p_lo` | {snap(t.p_hi - t.p_lo):g} | PMOS band |")
    lines += ["", f"Metal1 track lines (pitch {pitch('Metal1'):g}, wire width "
                  f"{table()['routing']['Metal1']['width']:g} from the tech LEF):", "",
              "| k | y (um) | use |", "|---|---|---|"]
    tr = tracks(t)
    lines += [f"| {k} | {y:g} | {use} |" for k, y, use in tr]
    usable = [k for k, _, u in tr if u == "usable"]
    lines += ["", f"Usable horizontal Metal1 tracks: {len(usable)} (k = {usable[0]} .. {usable[-1]}).",
              "", f"Pin bars and Metal2 tracks: x = {t.x_site(0):g} + {t.W:g} k "
              f"(site centres; Metal2 pitch {pitch('Metal2'):g}, one Metal2 track per site).",
              "", f"Latch-up: {_r('LU_a')} um (P+ Activ to an ntap), {_r('LU_b')} um (N+ Activ to a ptap)."]
    return "\n".join(lines)


def replace_block(text, begin, end, body):
    i, j = text.index(begin), text.index(end)
    return text[:i + len(begin)] + "\n" + body + "\n" + text[j:]


def read_block(text, begin, end):
    i, j = text.index(begin), text.index(end)
    return text[i + len(begin):j].strip("\n")


# -- the demo ----------------------------------------------------------------------------------
def tapped_inverter(name="ons_inv_1_tapped"):
    """ons_inv_1 with a ptap strip under VSS and an ntap strip under VDD, nothing else moved."""
    from onslew.library.loader import load
    b = load("ons_inv_1")
    b.cell.name = name
    b.name = name
    b.tap_strip(0, "ptap")
    b.tap_strip(T.H, "ntap")
    return b


def demo(out_dir):
    """Two rows of DEMO_ROW, the upper one mirrored so both share the VDD rail at y = H.
    Writes template_demo.gds and ons_inv_1_tapped.gds (cell named ons_inv_1, for LVS)."""
    import gdstk
    from onslew.layout.arrays import place_row
    from onslew.library.build import build
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = build(["ons_tap", "ons_inv_1", "ons_fill_1"], out=out_dir)
    tb = tapped_inverter()
    cells["ons_inv_1_tapped"] = (tb, None)
    top = gdstk.Cell("template_demo")
    place_row(top, cells, DEMO_ROW, 0.0)
    place_row(top, cells, DEMO_ROW, 2 * T.H, mirror=True)
    lib = gdstk.Library("onslew", unit=1e-6, precision=1e-9)
    for b, _ in cells.values():
        lib.add(b.cell)
    lib.add(top)
    gds = out_dir / "template_demo.gds"
    lib.write_gds(str(gds))
    alone = tapped_inverter("ons_inv_1")
    tgds = out_dir / "ons_inv_1_tapped.gds"
    alone.library().write_gds(str(tgds))
    width = sum(cells[n][0].w for n in DEMO_ROW)
    return gds, tgds, width


def notes(width):
    from onslew.layout.picture import Note
    x_l, x_r = -0.55, width + 0.35
    xs = template_choices()["tap_sites"] * T.W     # the first inverter's left edge
    top = 2 * T.H + 0.4
    out = [
        Note(x_l, 0, x_l, T.H, f"H = {T.H:g}", "arrows", "left"),
        Note(x_l, T.H, x_l, 2 * T.H, "MX row", "arrows", "left"),
        Note(xs + T.x_site(0), -0.5, xs + T.x_site(2), -0.5,
             f"pin bars at x = {T.x_site(0):g} + {T.W:g} k", "arrows"),
    ]
    x = 0.0
    from onslew.library.loader import load
    for i, n in enumerate(DEMO_ROW):
        w = load(n.replace("_tapped", "")).w
        y = top + 0.35 * (i % 2)
        out.append(Note(x, y, x + w, y, n.replace("ons_", ""), "arrows"))
        x += w
    for name in ("n_lo", "n_hi", "y_nw", "p_lo", "p_hi", "psd_top", "nw_top"):
        y = getattr(T, name)
        out.append(Note(-0.3, y, x_r, y, f"{name} {y:g}", "line"))
    return out


def render(gds, width, out=PNG):
    from onslew.layout.picture import png
    box = (-1.9, -0.9, width + 1.9, 2 * T.H + 1.2)
    w_px = 760
    h_px = int(round(w_px * (box[3] - box[1]) / (box[2] - box[0])))
    png(gds, out, top="template_demo", width=w_px, height=h_px, box=box, notes=notes(width),
        text_size=0.25)
    return out


def _by_rule(counts):
    return " (" + ", ".join(f"{k} {v}" for k, v in sorted(counts.items())) + ")" if counts else ""


def checks(gds, tgds):
    """Kit DRC of the demo and of the tapped inverter alone; kit LVS of the tapped inverter
    against the hand CDL of ons_inv_1. Returns Markdown."""
    import time
    from onslew.tools.drc import drc
    from onslew.tools.lvs import lvs
    res = []
    t0 = time.time()
    d1 = drc(gds, "template_demo", name="template_doc_demo")
    t1 = time.time()
    d2 = drc(tgds, "ons_inv_1", name="template_doc_tapped")
    t2 = time.time()
    ok, _ = lvs(tgds, ROOT / "cells" / "ons_inv_1" / "ons_inv_1.cdl", "ons_inv_1", name="template_doc_tapped")
    t3 = time.time()
    res.append(f"- Kit DRC (full rule set, `--no_density`) of the two-row demo: "
               f"{sum(d1.values())} markers{_by_rule(d1)}.")
    res.append(f"- Kit DRC of the tapped inverter alone (no tap cells): {sum(d2.values())} markers"
               f"{_by_rule(d2)}.")
    res.append(f"- Kit LVS of the tapped inverter against `cells/ons_inv_1/ons_inv_1.cdl`: "
               f"{'match' if ok else 'NO MATCH'}.")
    print(f"check times: DRC demo {t1 - t0:.0f} s, DRC tapped {t2 - t1:.0f} s, LVS {t3 - t2:.0f} s")
    return "\n".join(res), (d1, d2, ok)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="run kit DRC/LVS and record the results")
    a = ap.parse_args(argv)
    text = DOC.read_text()
    text = replace_block(text, BEGIN, END, figures_block())
    gds, tgds, width = demo(BUILD / "template_doc")
    render(gds, width)
    print(f"picture: {PNG} ({PNG.stat().st_size} bytes)")
    rc = 0
    if a.check:
        md, (d1, d2, ok) = checks(gds, tgds)
        text = replace_block(text, CBEGIN, CEND, md)
        print(md)
        rc = 0 if (not d1 and not d2 and ok) else 1
    DOC.write_text(text)
    print(f"doc: {DOC}")
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
