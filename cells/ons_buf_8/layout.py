"""ons_buf_8: tapless two-stage buffer X = A, the clock-tree buffer, 9 sites.

Drawn with onslew.layout.columns (devices and sizes from ons_buf_8.cdl). Left to right, one diffusion
strip per row (N row / P row; [gate] between nodes):

    VSS [MN0] net1 [MN1] VSS [MN2] X [MN3] VSS [MN4] X [MN5] VSS [MN6] X
    VDD [MP0] net1 [MP1] VDD [MP2] X [MP3] VDD [MP4] X [MP5] VDD [MP6] X

Stage 1 (two fingers, gates A) drives net1 from the node between its fingers; stage 2 (five
fingers, gates net1) shares stage 1's right supply node. Channel between the rows:
  - A: a poly bar low in the channel joins stage 1's two gate columns and runs left to the A
    pad under the A pin bar on site 0 (the left supply node keeps its straps out of the
    channel, so site 0 is free there);
  - net1: its node strapped from the NMOS to the PMOS contacts, then one Metal1 wire high in
    the channel, over stage 1's right gate, to a pad on a poly bar that joins the five stage-2
    gate columns (the pad sits Gat.b right of stage 1's right gate and overlaps the first
    stage-2 column; the A bar ends at that gate, so the two poly bars never face each other);
  - X: the three output nodes strapped from the NMOS to the PMOS contacts and joined on one
    Metal1 row; the X pin bar on the site centre nearest the right X node that keeps clear of
    the supply strap left of it (site 8, right of the node), Metal1 filled between the two.
Why two stage-1 fingers and 9 sites: README.md.
"""
import math
from pathlib import Path

from onslew.layout.columns import C, Columns, G, Slot
from onslew.layout.builder import CellBuilder
from onslew.pdk.rules import R, snap, up, down
from onslew.pdk.template import T

NAME = "ons_buf_8"
CDL = Path(__file__).with_name(f"{NAME}.cdl")
STAGE1 = ("MN0", "MP0"), ("MN1", "MP1")                      # A -> net1
STAGE2 = tuple((f"MN{k}", f"MP{k}") for k in range(2, 7))    # net1 -> X


def slots():
    H = T.H
    sup = lambda: Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H))   # noqa: E731
    (n0, p0), (n1, p1) = STAGE1
    s = [sup(), Slot(n=G(n0), p=G(p0)), Slot(n=C("net1"), p=C("net1")), Slot(n=G(n1), p=G(p1)),
         sup()]
    for k, (n, p) in enumerate(STAGE2):
        s.append(Slot(n=G(n), p=G(p)))
        s.append(Slot(n=C("X"), p=C("X")) if k % 2 == 0 else sup())
    return s


def build():
    cb = CellBuilder(NAME, 1)
    col = Columns(cb, CDL, slots())
    width = col.place()
    cb.sites = int(math.ceil(round(width / T.W, 6)))
    cb.w = snap(cb.sites * T.W)
    cb.frame()
    col.draw()

    a, e = R["Cnt_a"], R["M1_c1"]
    pad = a / 2 + R["Cnt_d"]                          # half side of a poly pad
    half = T.pin_w / 2
    xc = col.xc
    nodes = lambda net: [i for i, s in enumerate(col.slots)   # noqa: E731
                         if isinstance(s.n, C) and s.n.net == net]
    gates = lambda net: [i for i, s in enumerate(col.slots)   # noqa: E731
                         if isinstance(s.n, G) and col.dev[s.n.dev].g == net]
    supply, xnodes, (IN,) = nodes("VSS"), nodes("X"), nodes("net1")
    gates1, gates2 = gates("A"), gates("net1")
    top = lambda i, row: col.node(i, row).conts[-1][3]   # noqa: E731
    bot = lambda i, row: col.node(i, row).conts[0][1]    # noqa: E731
    wn = max(dv.w for dv in col.dev.values() if dv.nmos)
    wp = max(dv.w for dv in col.dev.values() if not dv.nmos)
    n_top, p_bot = col.band("n", wn)[1], col.band("p", wp)[0]

    # poly contacts keep Cnt.e from every Activ: A as low, net1 as high as that allows
    y_a = up(n_top + R["Cnt_e"] + a / 2)
    y_n = down(p_bot - R["Cnt_e"] - a / 2)
    if y_n < y_a:
        raise ValueError(f"{NAME}: the channel is too low for the poly pads ({y_a}, {y_n})")

    # A: pad on site 0 (left of stage 1), poly bar from it across stage 1's gate columns, the
    # pin bar on site 0 between the left supply node's straps
    xa = T.x_site(0)
    if xa - pad < T.poly_in - 1e-9:
        raise ValueError(f"{NAME}: the A pad crosses the poly inset")
    g1 = col.slots[gates1[-1]]
    cb.rect("GatPoly.drawing", xa - pad, y_a - pad, g1.x + g1.w, y_a + pad)
    box = (xa - a / 2, y_a - a / 2, xa + a / 2, y_a + a / 2)
    cb.rect("Cont.drawing", *box)
    cb.mark("A_poly_contact", "Cont.drawing", box)
    for i in gates1:
        col.extend_poly(i, y_a)
    bar_lo = top(supply[0], "n") + e + R["M1_b"]
    bar_hi = bot(supply[0], "p") - e - R["M1_b"]
    if bar_lo > box[1] - e + 1e-9 or bar_hi < box[3] + e - 1e-9:
        raise ValueError(f"{NAME}: no room for the A bar around its contact ({bar_lo}, {bar_hi})")
    if xc(IN) - a / 2 - (xa + half) < R["M1_b"] - 1e-9:
        raise ValueError(f"{NAME}: the A bar is too close to the net1 strap")
    cb.pin("A", xa - half, snap(bar_lo), xa + half, snap(bar_hi))

    # net1: strap, wire to the pad Gat.b right of stage 1's last gate, poly bar over stage 2
    xn = up(g1.x + g1.w + R["Gat_b"] + pad)           # net1 pad centre
    if xn - pad < xa + pad + R["Gat_b"] - 1e-9:
        raise ValueError(f"{NAME}: the net1 pad is too close to the A pad")
    g2 = col.slots[gates2[0]]
    if xn + pad < g2.x:
        raise ValueError(f"{NAME}: the net1 pad does not reach the first stage-2 gate")
    col.wire([(xc(IN), top(IN, "n")), (xc(IN), bot(IN, "p"))])
    col.wire([(xc(IN), y_n), (xn, y_n)])
    # landing above and below the contact: M1.c1 endcaps left and right would come closer than
    # M1.b to the first X strap
    col.poly_contact(gates2[0], y_n, dx=xn - xc(gates2[0]), mark="net1_poly_contact", land="v")
    if xc(xnodes[0]) - a / 2 - (xn + a / 2) < R["M1_b"] - 1e-9:
        raise ValueError(f"{NAME}: the net1 contact is too close to the first X strap")
    last = col.slots[gates2[-1]]
    cb.rect("GatPoly.drawing", xn - pad, y_n - pad, last.x + last.w, y_n + pad)
    for i in gates2:
        col.extend_poly(i, y_n)
    cb.name_net("net1", xc(IN), y_n)

    # X: straps, one row joining them (the lowest track line clear of the supply straps), pin
    for i in xnodes:
        col.wire([(xc(i), top(i, "n")), (xc(i), bot(i, "p"))])
    s_top = max(top(i, "n") for i in supply) + e
    y_x = next(T.track_y(k) for k in range(T.tracks)
               if T.track_y(k) - R["M1_a"] / 2 >= s_top + R["M1_b"] - 1e-9)
    col.wire([(xc(xnodes[0]), y_x), (xc(xnodes[-1]), y_x)])
    # the pin bar on the nearest site centre that keeps M1.b from the supply strap on its left
    # and stays inside the cell; Metal1 fills between it and the X strap if they do not overlap
    xs = xc(xnodes[-1])
    y0, y1 = bot(xnodes[-1], "n") - e, top(xnodes[-1], "p") + e
    ok = [k for k in range(cb.sites)
          if T.x_site(k) - half - (xc(supply[-1]) + a / 2) >= R["M1_b"] - 1e-9
          and T.x_site(k) + half <= cb.w + 1e-9]
    if not ok:
        raise ValueError(f"{NAME}: no room for the X bar right of the last supply strap")
    xx = T.x_site(min(ok, key=lambda k: abs(T.x_site(k) - xs)))
    cb.pin("X", xx - half, y0, xx + half, y1)
    if abs(xx - xs) > half - a / 2 + 1e-9:
        cb.rect("Metal1.drawing", min(xx - half, xs - a / 2), y0, max(xx + half, xs + a / 2), y1)
    col.finish()
    return cb
