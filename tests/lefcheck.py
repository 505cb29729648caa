"""The independent LEF check of the tests (test_lef.py, and test_cells.py's `pins` damage step):
its own LEF parser, and the GDS read with gdstk (onslew.views.lef reads it with klayout.db).

    parse_lef(text)               {macro: {'size', 'pins': {pin: [rect]}}}, Metal1 PORT rects
    gds_pins(gds, cell)           {net: [polygon]} of the cell's labelled Metal1.pin shapes
    check_lef(text, {cell: gds})  [(cell, pin, what)]: every way the LEF and the GDS disagree
"""
import gdstk

from onslew.pdk.rules import layer


def parse_lef(text):
    """{macro: {'size': (w, h), 'pins': {pin: [(x0, y0, x1, y1)]}}}; only Metal1 PORT rects."""
    macros, cur, pin, in_port, lay = {}, None, None, False, None
    for raw in text.splitlines():
        t = raw.split("#")[0].strip().rstrip(";").split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = macros.setdefault(t[1], {"size": None, "pins": {}})
        elif cur is None:
            continue
        elif t[0] == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = t[1]
            cur["pins"].setdefault(pin, [])
        elif t[0] == "PORT":
            in_port = True
        elif t[0] == "LAYER" and in_port:
            lay = t[1]
        elif t[0] == "RECT" and in_port:
            r = tuple(float(v) for v in t[1:5])
            if lay != "Metal1":
                raise ValueError(f"PIN {pin} has a port on {lay}")
            cur["pins"][pin].append(r)
        elif t[0] == "END":
            if in_port:
                in_port, lay = False, None
            elif pin is not None and len(t) > 1 and t[1] == pin:
                pin = None
            elif len(t) > 1 and cur is not None and t[1] in macros and macros[t[1]] is cur:
                cur = None
    return macros


def gds_pins(gds, cell):
    """{net: [polygon]} of the Metal1.pin shapes carrying a Metal1.text label of that net."""
    lib = gdstk.read_gds(str(gds))
    c = {x.name: x for x in lib.cells}[cell]
    pl, pd = layer("Metal1.pin")
    tl, tt = layer("Metal1.text")
    polys = [p for p in c.get_polygons(layer=pl, datatype=pd)]
    labels = [lb for lb in c.get_labels(layer=tl, texttype=tt)]
    out = {}
    for p in polys:
        nets = {lb.text for lb in labels if gdstk.inside([lb.origin], p)[0]}
        for n in nets:
            out.setdefault(n, []).append(p)
        if not nets:
            out.setdefault(None, []).append(p)
    return out


def _area(polys):
    return sum(p.area() for p in polys)


def check_lef(lef_text, gds_by_cell):
    """Problems as (cell, pin, what): a LEF pin rect not on its net's 8/2 shape, a GDS pin shape
    not covered by the LEF, a pin missing from either side, a wrong SIZE."""
    bad = []
    macros = parse_lef(lef_text)
    eps = 1e-6
    for cell, gds in gds_by_cell.items():
        if cell not in macros:
            bad.append((cell, None, "no MACRO"))
            continue
        m = macros[cell]
        g = gds_pins(gds, cell)
        if None in g:
            bad.append((cell, None, "unlabelled 8/2 shape"))
        for pin, rects in m["pins"].items():
            shapes = g.get(pin, [])
            if not rects:
                bad.append((cell, pin, "no PORT rect"))
            for r in rects:
                box = gdstk.rectangle(r[:2], r[2:])
                outside = gdstk.boolean(box, shapes, "not", precision=1e-4)
                if _area(outside) > eps:
                    bad.append((cell, pin, f"RECT {r} is not on its 8/2 shape"))
        for pin, shapes in g.items():
            if pin is None:
                continue
            boxes = [gdstk.rectangle(r[:2], r[2:]) for r in m["pins"].get(pin, [])]
            uncovered = gdstk.boolean(shapes, boxes, "not", precision=1e-4)
            if _area(uncovered) > eps:
                bad.append((cell, pin, "GDS pin shape not in the LEF"))
        bb = None
        for c in gdstk.read_gds(str(gds)).cells:
            if c.name == cell:
                pb = c.get_polygons(layer=layer("prBoundary.boundary")[0], datatype=layer("prBoundary.boundary")[1])
                bb = pb[0].bounding_box() if pb else None
        if bb is None or m["size"] is None or abs(bb[1][0] - bb[0][0] - m["size"][0]) > eps \
                or abs(bb[1][1] - bb[0][1] - m["size"][1]) > eps:
            bad.append((cell, None, f"SIZE {m['size']} vs prBoundary {bb}"))
    return bad
