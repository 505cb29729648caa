"""Damaged copies of built cells, for proving that each check catches what it owns."""
import gdstk

from .rules import R, grid, layer, snap


def _copy(gds, out, top, edit):
    lib = gdstk.read_gds(str(gds))
    cell = {c.name: c for c in lib.cells}[top]
    edit(lib, cell)
    lib.write_gds(str(out))
    return out


def _flat_cell(lib, top):
    return {c.name: c for c in lib.cells}[top]


def m1_spacing_cut(gds, out, top, cell, pin="A"):
    """Add a Metal1 bar beside the pin bar `pin`, one grid step closer than M1.b allows."""
    def edit(lib, t):
        c = _flat_cell(lib, cell)
        ly = layer("Metal1.pin")
        lab = next(lb for lb in c.labels if lb.text == pin)
        bars = [p for p in c.polygons if (p.layer, p.datatype) == ly and p.contain(lab.origin)]
        if not bars:
            raise ValueError(f"{cell} has no Metal1 pin shape under the label {pin}")
        (x0, y0), (x1, y1) = bars[0].bounding_box()
        gap = R["M1_b"] - grid()
        m1 = layer("Metal1.drawing")
        c.add(gdstk.rectangle((snap(x0 - gap - R["M1_a"]), snap(y0)), (snap(x0 - gap), snap(y1)),
                              layer=m1[0], datatype=m1[1]))
    return _copy(gds, out, top, edit)


def remove_poly_contact(gds, out, top, cell):
    """Remove every Cont that lies on GatPoly and off Activ: the gate loses its input."""
    def edit(lib, t):
        c = _flat_cell(lib, cell)
        cont, poly, act = layer("Cont.drawing"), layer("GatPoly.drawing"), layer("Activ.drawing")
        polys = [p for p in c.polygons if (p.layer, p.datatype) == poly]
        acts = [p for p in c.polygons if (p.layer, p.datatype) == act]
        doomed = []
        for p in c.polygons:
            if (p.layer, p.datatype) != cont:
                continue
            on_poly = gdstk.boolean(p, polys, "and")
            on_act = gdstk.boolean(p, acts, "and")
            if on_poly and not on_act:
                doomed.append(p)
        if not doomed:
            raise ValueError(f"{cell} has no poly contact to remove")
        for p in doomed:
            c.remove(p)
    return _copy(gds, out, top, edit)


def swap_labels(gds, out, top, cell, a, b):
    """Exchange the pin labels a and b (text only; the shapes stay)."""
    def edit(lib, t):
        c = _flat_cell(lib, cell)
        for lab in c.labels:
            if lab.text == a:
                lab.text = b
            elif lab.text == b:
                lab.text = a
    return _copy(gds, out, top, edit)
