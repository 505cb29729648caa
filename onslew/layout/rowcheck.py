"""A cell against the row template (tech/TEMPLATE.md, onslew.pdk.template.T): its boundary one box
a whole number of sites wide and one row tall, the VDD and VSS rails exactly the template's
(Metal1 pin shapes, rail_w wide, centred on the top and bottom edges, across the cell), every
other pin bar on a site centre, at least pin_w wide and inside the cell, the NWell and the pSD
band where the template puts them.

    cell_problems(gds, name)   [problem], each prefixed by its kind (boundary, width, pin, rail,
                               nwell, psd); empty when the cell keeps the template
"""
import klayout.db as db

from onslew.pdk.rules import layer
from onslew.pdk.template import T

DBU = 0.001


def _i(v):
    return int(round(v / DBU))


def cell_problems(gds, name):
    """Template problems of cell `name` in gds, each prefixed by its kind."""
    ly = db.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - DBU) > 1e-12:
        return [f"dbu: the file's database unit is {ly.dbu} um, not {DBU}"]
    cell = ly.cell(name)
    if cell is None:
        return [f"missing: no cell {name}"]
    out = []

    def region(lname):
        li = ly.find_layer(*layer(lname))
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()

    H, W = _i(T.H), _i(T.W)
    bnd = region("prBoundary.boundary")
    w = bnd.bbox().width()
    if bnd.count() != 1 or not bnd.is_box() or bnd.bbox() != db.Box(0, 0, w, H):
        out.append(f"boundary: prBoundary {bnd.bbox()} is not one box 0,0 .. w,{H}")
    if w <= 0 or w % W:
        out.append(f"width: {w} is not a multiple of W {W}")

    # pin shapes and the nets of their labels
    pin_li = ly.find_layer(*layer("Metal1.pin"))
    txt_li = ly.find_layer(*layer("Metal1.text"))
    texts = [s.text for s in cell.shapes(txt_li).each() if s.is_text()] if txt_li is not None else []
    m1 = region("Metal1.drawing")
    pins = {}
    for s in (cell.shapes(pin_li).each() if pin_li is not None else []):
        box = s.bbox()
        nets = {t.string for t in texts if box.contains(t.trans.disp.to_p())}
        if len(nets) != 1 or not s.is_box():
            out.append(f"pin: pin shape {box} has labels {sorted(nets)} (wants one, on a box)")
            continue
        pins.setdefault(nets.pop(), []).append(box)
        if not (db.Region(box) - m1).is_empty():
            out.append(f"pin: pin shape {box} is not covered by Metal1 drawing")
    hr = _i(T.rail_w / 2)
    for net, y in (("VSS", 0), ("VDD", H)):
        want = db.Box(0, y - hr, w, y + hr)
        if pins.get(net) != [want]:
            out.append(f"rail: {net} pin {pins.get(net)} is not the rail {want}")
    for net, boxes in pins.items():
        if net in ("VSS", "VDD"):
            continue
        for b in boxes:
            cx2 = b.left + b.right              # twice the centre: exact in DBU
            if (cx2 - W) % (2 * W):
                out.append(f"pin: {net} bar {b} centre x {cx2 / 2 * DBU} is not a site centre")
            if b.width() < _i(T.pin_w):
                out.append(f"pin: {net} bar {b} is narrower than pin_w {T.pin_w}")
            if b.left < 0 or b.right > w:
                out.append(f"pin: {net} bar {b} leaves the cell")

    nw = region("NWell.drawing")
    want = db.Box(-_i(T.nw_ext), _i(T.y_nw), w + _i(T.nw_ext), _i(T.nw_top))
    if nw.count() != 1 or not nw.is_box() or nw.bbox() != want:
        out.append(f"nwell: NWell {nw.bbox()} is not {want}")
    psd = region("pSD.drawing")
    want = db.Box(-_i(T.psd_ext), _i(T.y_nw), w + _i(T.psd_ext), _i(T.psd_top))
    if not any(p.is_box() and p.bbox() == want for p in psd.each()):
        out.append(f"psd: no pSD band {want} (has {[p.bbox() for p in psd.each()]})")
    return out
