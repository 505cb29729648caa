"""The LEF view of the library, written from the built cells' GDS.

SITE from onslew.pdk.template.T; one MACRO per cell of the library, in onslew.library.cells.view_order();
CLASS is the cell.yaml's `lef_class` for a physical cell, CORE for the others. PINs and their
directions come from the *.PININFO line of the hand CDL, in its order, which must be the order of
the cell's Verilog model, then VDD VSS (onslew.library.netlist.port_order_problems; else the cell
gets no LEF); PORT rectangles are the cell's Metal1.pin shapes
(each carrying its net's Metal1.text label); the VDD and VSS rails must each be one rectangle
across the cell (check_rails: SHAPE ABUTMENT), else the cell gets no LEF; OBS is every other Metal1 shape (merged) and
everything on Metal2.
Numbers are written with a fixed format so that the text is the same on every run.

    python3 -m onslew.views.lef [OUT]        (default lib/onslew.lef)
"""
import sys
from pathlib import Path

import klayout.db as db

from onslew import ROOT
from onslew.library.build import build
from onslew.library.cells import desc, view_order
from onslew.library.netlist import pininfo, port_order_problems
from onslew.pdk.rules import layer
from onslew.pdk.template import T

DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USE = {"VDD": "POWER", "VSS": "GROUND"}


def f(v):
    """Fixed number format: three decimals (the grid is 0.005 um)."""
    s = f"{v:.3f}"
    return "0.000" if s == "-0.000" else s


def _rects(region, dbu):
    """A merged klayout Region as sorted rectangles (um)."""
    out = []
    for poly in region.merged().decompose_trapezoids(db.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if poly.area() != b.area():
            raise ValueError(f"non-rectangular piece {poly} on a Manhattan layer")
        out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out)


def shapes(gds, cell):
    """{'pins': {net: [rect]}, 'obs': {metal: [rect]}} read from the cell's GDS (pin shapes
    without a label under net None: macro() refuses them)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds} has no cell {cell}")
    dbu = ly.dbu

    def reg(name):
        i = ly.find_layer(*layer(name))
        return db.Region(top.begin_shapes_rec(i)) if i is not None else db.Region()

    pin_reg = reg("Metal1.pin")
    labels = []
    ti = ly.find_layer(*layer("Metal1.text"))
    if ti is not None:
        it = top.begin_shapes_rec(ti)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.append((t.string, db.Point(t.x, t.y)))
            it.next()
    pins = {}
    for poly in pin_reg.merged().each():
        nets = sorted({n for n, p in labels if poly.inside(p)})
        if len(nets) > 1:
            raise ValueError(f"{cell}: pin shape {poly.bbox()} carries labels {nets}, want exactly one")
        pins.setdefault(nets[0] if nets else None, db.Region()).insert(poly)
    pins = {n: _rects(r, dbu) for n, r in pins.items()}
    obs = {"Metal1": _rects(reg("Metal1.drawing") - pin_reg, dbu),
           "Metal2": _rects(reg("Metal2.drawing") + reg("Metal2.pin"), dbu)}
    return {"pins": pins, "obs": obs}


def check_rails(cell, pins, w):
    """The VDD and VSS pins claim SHAPE ABUTMENT: each must hold one rectangle that runs the
    cell's full width, T.rail_w high, centred on its rail line (VSS y = 0, VDD y = T.H), so that
    abutted cells join their rails. A rail with a gap, short or off its line raises."""
    eps = 1e-6
    for net, y in (("VSS", 0.0), ("VDD", T.H)):
        want = (0.0, y - T.rail_w / 2, w, y + T.rail_w / 2)
        if not any(all(abs(a - b) < eps for a, b in zip(r, want)) for r in pins.get(net, [])):
            raise ValueError(f"{cell}: the {net} rail is not one shape {f(want[0])} {f(want[1])} "
                             f"{f(want[2])} {f(want[3])} across the cell (its pin rectangles: "
                             f"{pins.get(net, [])}); a gap or a short rail breaks abutment")


def lef_class(cell):
    d = desc(cell)
    return d["lef_class"] if d["kind"] == "physical" else "CORE"


def macro(cell, gds, w):
    bad = port_order_problems(cell)
    if bad:
        raise ValueError(f"{cell}: {bad[0]}")
    sh = shapes(gds, cell)
    check_rails(cell, sh["pins"], w)
    if None in sh["pins"]:
        raise ValueError(f"{cell}: Metal1 pin shape(s) {sh['pins'][None]} carry no label")
    info = list(pininfo(cell).items())
    if sorted(n for n, _ in info) != sorted(sh["pins"]):
        raise ValueError(f"{cell}: CDL pins {[n for n, _ in info]} but GDS pins {sorted(sh['pins'])}")
    L = [f"MACRO {cell}",
         f"  CLASS {lef_class(cell)} ;",
         f"  FOREIGN {cell} 0 0 ;",
         "  ORIGIN 0 0 ;",
         f"  SIZE {f(w)} BY {f(T.H)} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {T.site} ;"]
    for name, d in info:
        L += [f"  PIN {name}",
              f"    DIRECTION {DIRECTION[d]} ;",
              f"    USE {USE.get(name, 'SIGNAL')} ;"]
        if name in USE:
            L.append("    SHAPE ABUTMENT ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {' '.join(f(v) for v in r)} ;" for r in sh["pins"][name]]
        L += ["    END", f"  END {name}"]
    if any(sh["obs"].values()):
        L.append("  OBS")
        for metal in ("Metal1", "Metal2"):
            if sh["obs"][metal]:
                L.append(f"    LAYER {metal} ;")
                L += [f"      RECT {' '.join(f(v) for v in r)} ;" for r in sh["obs"][metal]]
        L.append("  END")
    L.append(f"END {cell}")
    return L


def lef_text(built=None):
    """The whole LEF as text. built: onslew.library.build.build() output (built here when None)."""
    cells = view_order()
    built = built or build(cells)
    missing = [c for c in cells if c not in built]
    if missing:
        raise ValueError(f"the LEF holds every cell of the library; not built: {', '.join(missing)}")
    L = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
         f"SITE {T.site}",
         "  CLASS CORE ;",
         "  SYMMETRY Y ;",
         f"  SIZE {f(T.W)} BY {f(T.H)} ;",
         f"END {T.site}", ""]
    for cell in cells:
        b, gds = built[cell]
        L += macro(cell, gds, b.w) + [""]
    L.append("END LIBRARY")
    return "\n".join(L) + "\n"


def write(out=None, built=None):
    out = Path(out or ROOT / "lib" / "onslew.lef")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(built))
    return out


if __name__ == "__main__":
    try:
        p = write(sys.argv[1] if len(sys.argv) > 1 else None)
    except ValueError as e:       # a cell the LEF cannot hold: nothing is written
        print(f"lef: error: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"lef: {p}")
