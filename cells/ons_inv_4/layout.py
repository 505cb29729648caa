"""ons_inv_4: tapless inverter, 4x the drive of ons_inv_1, three fingers, 5 sites.

Drawn with onslew.layout.columns (devices and sizes from ons_inv_4.cdl). Left to right, the same in
both rows (N row / P row; [gate] between nodes):

    VSS [MN0] Y [MN1] VSS [MN2] Y          VDD [MP0] Y [MP1] VDD [MP2] Y

The supply nodes strap straight to their rails; the two Y nodes strap from the NMOS to the PMOS
contacts and are joined across the channel on one Metal1 row. The three gate columns are
joined by a poly bar across the channel, which runs left to the A pad under the A pin bar on
site 0 (the left supply node keeps its straps out of the channel, so site 0 is free there).
The Y pin bar sits on the site centre nearest the right Y node, over its strap.

Why three fingers and 5 sites: README.md (the PMOS total needs three fingers in the PMOS band;
three gate columns with four contact columns need more than 4 sites).
"""
from pathlib import Path

from onslew.layout.columns import C, Columns, G, Slot
from onslew.layout.builder import CellBuilder
from onslew.pdk.rules import R, snap
from onslew.pdk.template import T

NAME = "ons_inv_4"
CDL = Path(__file__).with_name(f"{NAME}.cdl")
SITES = 5


def slots():
    H = T.H
    return [
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MN0"), p=G("MP0")),
        Slot(n=C("Y"), p=C("Y")),
        Slot(n=G("MN1"), p=G("MP1")),
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MN2"), p=G("MP2")),
        Slot(n=C("Y"), p=C("Y")),
    ]


def build():
    cb = CellBuilder(NAME, SITES)
    col = Columns(cb, CDL, slots())
    width = col.place()
    if width > cb.w + 1e-9:
        raise ValueError(f"{NAME}: the columns need {width} um, more than {SITES} sites")
    cb.frame()
    col.draw()

    a, d, e = R["Cnt_a"], R["Cnt_d"], R["M1_c1"]
    half = T.pin_w / 2
    pad = a / 2 + d                                   # half side of a poly pad
    xc = col.xc
    gates = [1, 3, 5]
    ys, yy = [0, 4], [2, 6]                           # supply and Y node slots
    top = lambda i, row: col.node(i, row).conts[-1][3]   # noqa: E731
    bot = lambda i, row: col.node(i, row).conts[0][1]    # noqa: E731

    # channel: a poly contact keeps Cnt.e from Activ; Metal1 keeps M1.b from the supply straps
    n_top = max(col.band("n", col.dev[g].w)[1] for g in ("MN0", "MN1", "MN2"))
    p_bot = min(col.band("p", col.dev[g].w)[0] for g in ("MP0", "MP1", "MP2"))
    lo_poly, hi_poly = n_top + R["Cnt_e"] + a / 2, p_bot - R["Cnt_e"] - a / 2
    strap_top = max(top(i, "n") for i in ys) + e      # supply straps end M1.c1 past a contact
    strap_bot = min(bot(i, "p") for i in ys) - e
    m1_lo, m1_hi = strap_top + R["M1_b"], strap_bot - R["M1_b"]
    tracks = [T.track_y(k) for k in range(T.tracks + 1)
              if max(lo_poly, m1_lo + R["M1_a"] / 2) <= T.track_y(k) <= min(hi_poly, m1_hi - R["M1_a"] / 2)]
    if len(tracks) < 2:
        raise ValueError(f"{NAME}: the channel holds {len(tracks)} usable track lines, want 2")
    y_a, y_y = tracks[0], tracks[1]                   # A poly bar and pad; the Y join

    # A: pad on site 0, poly bar from it across every gate column
    xa = T.x_site(0)
    if xa - pad < T.poly_in - 1e-9:
        raise ValueError(f"{NAME}: the A pad crosses the poly inset")
    g_last = col.slots[gates[-1]]
    cb.rect("GatPoly.drawing", xa - pad, y_a - pad, g_last.x + g_last.w, y_a + pad)
    cb.rect("Cont.drawing", xa - a / 2, y_a - a / 2, xa + a / 2, y_a + a / 2)
    for g in gates:
        col.extend_poly(g, y_a)
    a_bar = (xa - half, snap(m1_lo), xa + half, snap(m1_hi))
    if a_bar[2] + R["M1_b"] > xc(yy[0]) - a / 2 + 1e-9:
        raise ValueError(f"{NAME}: the A bar is too close to the Y strap")
    cb.pin("A", *a_bar)

    # Y: both nodes strapped from the NMOS to the PMOS contacts, joined on the channel row y_y
    for i in yy:
        col.wire([(xc(i), top(i, "n")), (xc(i), bot(i, "p"))])
    col.wire([(xc(yy[0]), y_y), (xc(yy[-1]), y_y)])
    k = round((xc(yy[-1]) - T.x_site(0)) / T.W)
    xy = T.x_site(k)
    y_bar = (xy - half, bot(yy[-1], "n") - e, xy + half, top(yy[-1], "p") + e)
    near = xc(ys[-1]) + a / 2
    if y_bar[0] - near < R["M1_b"] - 1e-9 or y_bar[2] > cb.w:
        raise ValueError(f"{NAME}: no room for the Y bar at site {k}")
    cb.pin("Y", *y_bar)

    # the damage place: the contacts of MN0's source, the left end node of the NMOS strip,
    # which no other finger uses (removed, MN0's source floats and LVS counts another device)
    conts = col.node(ys[0], "n").conts
    cb.mark("MN0_source_contacts", "Cont.drawing",
            (min(b[0] for b in conts), min(b[1] for b in conts),
             max(b[2] for b in conts), max(b[3] for b in conts)))
    col.finish()
    return cb
