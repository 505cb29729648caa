"""A delay cell X = A of four inverters, the two inner ones long-L, on the template.

Drawn with onslew.layout.columns: devices and sizes come from the cell's hand CDL, and the routing
below reads every width and length from the columns, so this code draws any sizes that fit.
A delay cell's layout.py calls draw(name, cdl, marks) with its own CDL. Left to right, the
same in both rows (N row / P row; [gate] between nodes; S1..S4 the stages, input to output):

    n1 [S1] VSS [S2] n2 | n3 [S3] VSS [S4] X          n1 [S1] VDD [S2] n2 | n3 [S3] VDD [S4] X

(two output fingers: ... n3 [S3] VSS [S4a] X [S4b] VSS). S1 (gate A) and S2 (gate n1) share a
supply node, so do S3 (gate n2) and S4 (gate n3); the two strips meet at a break between the
n2 and n3 nodes. Channel between the rows:
  - n1: its NMOS contacts strap up to a wire low in the channel, its PMOS contacts down to a
    wire high in the channel; both wires end on contacts on S2's gate column, so the two halves
    meet through S2's poly and no Metal1 runs beside S1's poly across the channel;
  - A: a pad on S1's column between the two n1 wires, joined to the A pin bar on site 0, which
    spans two track pitches there (a longer bar only adds input capacitance);
  - n2 and n3 run at the middle of S3's channel: n2 from its strap to a contact Gat.b right of
    S2's poly and a poly bar under the n3 strap to S3's column; n3 from its strap to a pad
    Gat.b right of S3's poly that reaches S4's column (and, with two output fingers, a poly
    bar under the X strap to the second one);
  - X: the pin bar on the nearest site centre clear of the S4 pad's Metal1 (and of the supply
    strap right of X), joined to the X strap.
Marks (draw(..., marks=True); the cell's README.md): stage_cut (the n3 wire), long_gate (S2's NMOS
channel), bypass (the gap between the low n1 contact on S2 and the n2 strap).
"""
import math

from onslew.layout.builder import CellBuilder
from onslew.layout.columns import BREAK, C, Columns, G, Slot
from onslew.library.netlist import devices
from onslew.pdk.rules import R, snap, up
from onslew.pdk.template import T

INPUTS = ("A", "n1", "n2", "n3")                                # the gate net of S1..S4
N1, S1, SUP1, S2, N2, BRK, N3, S3, SUP2, S4, XN = range(11)     # slot indices (S4: first finger)


def stages(dev, name):
    """[(NMOS, PMOS)] of each stage, input to output, by gate net; the output stage one pair
    per finger, in name order."""
    out = []
    for net in INPUTS:
        ns = sorted(d for d, v in dev.items() if v.g == net and v.nmos)
        ps = sorted(d for d, v in dev.items() if v.g == net and not v.nmos)
        if len(ns) != len(ps) or not ns:
            raise ValueError(f"{name}: stage with gate {net}: NMOS {ns}, PMOS {ps}")
        out.append(list(zip(ns, ps)))
    if any(len(s) != 1 for s in out[:3]) or len(out[3]) > 2:
        raise ValueError(f"{name}: one device per row in S1..S3, one or two output fingers: {out}")
    return [s[0] for s in out[:3]], out[3]


def slots(dev, name):
    st, out = stages(dev, name)
    sup = lambda: Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=T.H))   # noqa: E731
    drain = lambda net: Slot(n=C(net), p=C(net))                           # noqa: E731
    gate = lambda d: Slot(n=G(d[0]), p=G(d[1]))                            # noqa: E731
    s = [drain("n1"), gate(st[0]), sup(), gate(st[1]), drain("n2"), Slot(n=BREAK, p=BREAK),
         drain("n3"), gate(st[2]), sup(), gate(out[0]), drain("X")]
    if len(out) > 1:
        s += [gate(out[1]), sup()]
    return s


def draw(name, cdl, marks=False):
    """The CellBuilder of delay cell `name` from its hand CDL `cdl`; marks: record the places
    its cell.yaml's damage entries hit (stage_cut, long_gate, bypass)."""
    cb = CellBuilder(name, 1)
    col = Columns(cb, cdl, slots(devices(cdl, name), name))
    st, out = stages(col.dev, name)
    a, e, b1, ma = R["Cnt_a"], R["M1_c1"], R["M1_b"], R["M1_a"]
    pad = a / 2 + R["Cnt_d"]                        # half side of a poly pad
    half = T.pin_w / 2
    dev = col.dev
    w = lambda k, row: dev[st[k][0 if row == "n" else 1]].w   # noqa: E731
    ln = lambda k: max(dev[d].l for d in st[k])               # noqa: E731
    xs = lambda i: col.slots[i].x                                 # noqa: E731
    fingers = [S4 + 2 * k for k in range(len(out))]

    # room for the pads beyond the device rules (Columns.keep: centre to centre): the n2
    # contact between S2's poly and the n3 strap, the S4 pad between S3's poly and the X strap
    beside = R["Gat_b"] + pad + a / 2 + b1
    col.keep(S2, N3, ln(1) / 2 + beside + a / 2)
    col.keep(S3, XN, ln(2) / 2 + beside + a / 2)
    width = col.place()
    cb.sites = int(math.ceil(round(width / T.W, 6)))
    cb.w = snap(cb.sites * T.W)
    cb.frame()
    col.draw()
    xc = col.xc
    top = lambda i, row: col.node(i, row).conts[-1][3]            # noqa: E731
    bot = lambda i, row: col.node(i, row).conts[0][1]             # noqa: E731
    xnodes = [i for i, s in enumerate(col.slots) if isinstance(s.n, C) and s.n.net == "X"]
    supplies = [i for i, s in enumerate(col.slots) if isinstance(s.n, C) and s.n.net == "VSS"]

    # the n2, n3 and X nodes strapped from their NMOS to their PMOS contacts
    for i in [N2, N3] + xnodes:
        col.wire([(xc(i), top(i, "n")), (xc(i), bot(i, "p"))])

    # n2 and n3 run at the middle of S3's channel: a poly contact there keeps Cnt.e from S3's
    # Activ (the n3 node and the supply node beside S3 have S3's heights)
    yn3, yp3 = T.n_lo + w(2, "n"), T.p_hi - w(2, "p")
    y_c = snap((yn3 + yp3) / 2)
    if y_c - a / 2 < yn3 + R["Cnt_e"] - 1e-9 or y_c + a / 2 > yp3 - R["Cnt_e"] + 1e-9 \
            or y_c - pad < yn3 + R["Gat_d"] - 1e-9:
        raise ValueError(f"{name}: S3 leaves {snap(yp3 - yn3)} um between its bands, too little for a poly contact")

    # n1: NMOS contacts up to a wire low in the channel, PMOS contacts down to a wire high in
    # it, each to a contact on S2's gate column (Cnt.e from the Activ, M1.b from the straps of
    # the supply node beside)
    n_top = max(T.n_lo + w(k, "n") for k in (0, 1))
    p_bot = min(T.p_hi - w(k, "p") for k in (0, 1))
    y_lo = up(max(n_top + R["Cnt_e"] + a / 2, top(SUP1, "n") + e + b1 + ma / 2))
    y_hi = snap(min(p_bot - R["Cnt_e"] - a / 2, bot(SUP1, "p") - e - b1 - ma / 2))
    for y, c in ((y_lo, top(N1, "n")), (y_hi, bot(N1, "p"))):
        col.wire([(xc(N1), c), (xc(N1), y), (xc(S2), y)])
        col.poly_contact(S2, y)
    cb.name_net("n1", xc(N1), y_lo)

    # A: a pad on S1's column on the track line nearest the middle between the n1 wires; the
    # pin bar on site 0 spans the two track pitches around it, inside M1.b of the n1 wires
    lo, hi = snap(y_lo + ma / 2 + b1), snap(y_hi - ma / 2 - b1)
    k = round((lo + hi) / 2 / T.track_y(1))
    y_a = T.track_y(k)
    bar_lo, bar_hi = max(lo, snap(T.track_y(k - 1) - half)), min(hi, snap(T.track_y(k + 1) + half))
    xa = T.x_site(0)
    if bar_hi - y_a < a / 2 + e - 1e-9 or y_a - bar_lo < a / 2 + e - 1e-9:
        raise ValueError(f"{name}: no room for the A bar between the n1 wires ({lo}, {hi})")
    box = col.poly_contact(S1, y_a)
    cb.rect("Metal1.drawing", xa, box[1], box[2], box[3])
    cb.pin("A", xa - half, bar_lo, xa + half, bar_hi)

    # n2: a contact Gat.b right of S2's poly, joined to the strap, and a poly bar from it under
    # the n3 strap to S3's column
    x_n2 = up(max(xs(S2) + col.slots[S2].w + R["Gat_b"] + pad, xc(N2)))
    if (xc(N3) - a / 2) - (x_n2 + a / 2) < b1 - 1e-9:
        raise ValueError(f"{name}: the n2 contact is too close to the n3 strap")
    cb.rect("GatPoly.drawing", x_n2 - pad, y_c - pad, xs(S3) + col.slots[S3].w, y_c + pad)
    cb.rect("Cont.drawing", x_n2 - a / 2, y_c - a / 2, x_n2 + a / 2, y_c + a / 2)
    cb.rect("Metal1.drawing", xc(N2) - a / 2, y_c - a / 2 - e, x_n2 + a / 2, y_c + a / 2 + e)
    col.extend_poly(S3, y_c)
    cb.name_net("n2", xc(N2), y_c)

    # n3: a wire to the S4 pad, Gat.b right of S3's poly, reaching the first S4 column; a poly
    # bar under the X strap joins the other fingers
    x_n3 = up(xs(S3) + col.slots[S3].w + R["Gat_b"] + pad)
    if x_n3 - pad > xs(S4) + col.slots[S4].w + 1e-9:
        raise ValueError(f"{name}: the S4 pad does not reach S4's column")
    col.wire([(xc(N3), y_c), (x_n3, y_c)])
    col.poly_contact(S4, y_c, dx=x_n3 - xc(S4), land="v")
    if len(fingers) > 1:
        last = col.slots[fingers[-1]]
        cb.rect("GatPoly.drawing", x_n3 - pad, y_c - pad, last.x + last.w, y_c + pad)
        for i in fingers[1:]:
            col.extend_poly(i, y_c)
    cb.name_net("n3", xc(N3), y_c)

    # X: the pin bar on the site centre nearest the first X strap that keeps M1.b from the S4
    # pad's Metal1, inside the cell; over the X contacts' height where it keeps M1.b from the
    # supply straps right of X, else only between them (in the channel); Metal1 fills between
    # bar and strap
    y0, y1 = bot(XN, "n") - e, top(XN, "p") + e
    right = [i for i in supplies if i > XN]

    def bar(k):
        x = T.x_site(k)
        if x - half - (x_n3 + a / 2) < b1 - 1e-9 or x + half > cb.w + 1e-9:
            return None
        lo, hi = y0, y1
        for i in right:
            if x + half > xc(i) - a / 2 - b1 + 1e-9:
                lo, hi = max(lo, top(i, "n") + e + b1), min(hi, bot(i, "p") - e - b1)
        return (x - half, snap(lo), x + half, snap(hi)) if hi - lo >= 2 * T.pin_w else None

    ok = [k for k in range(cb.sites) if bar(k)]
    if not ok:
        raise ValueError(f"{name}: no room for the X bar right of the S4 pad")
    xb = bar(min(ok, key=lambda k: abs(T.x_site(k) - xc(XN))))
    cb.pin("X", *xb)
    if xb[0] > xc(XN) - a / 2 + 1e-9 or xb[2] < xc(XN) + a / 2 - 1e-9:
        cb.rect("Metal1.drawing", min(xb[0], xc(XN) - a / 2), xb[1], max(xb[2], xc(XN) + a / 2), xb[3])

    if marks:
        record_marks(cb, col, st, y_c, y_lo, x_n3)
    col.finish()
    return cb


def record_marks(cb, col, st, y_c, y_lo, x_n3):
    """The places the damage entries of cell.yaml hit (README.md)."""
    a, e, b1, ma = R["Cnt_a"], R["M1_c1"], R["M1_b"], R["M1_a"]
    xc, xs = col.xc, col.slots[S2].x
    x0, x1 = xc(N3) + a / 2, x_n3 - a / 2
    cx = snap((x0 + x1) / 2 - b1 / 2)
    cb.mark("stage_cut", "Metal1.drawing", (cx, y_c - ma / 2, snap(cx + b1), y_c + ma / 2))
    mn = col.dev[st[1][0]]
    cb.mark("long_gate", "GatPoly.drawing", (xs, T.n_lo, snap(xs + mn.l), snap(T.n_lo + mn.w)))
    cb.mark("bypass", "Metal1.drawing", (xc(S2) + a / 2 + e, y_lo - ma / 2, xc(N2) - a / 2, y_lo + ma / 2))
