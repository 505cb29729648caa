"""ons_inv_1: tapless inverter, 3 sites.

Columns (site centres): 0 = Y (drains), 2 = A (poly contact); sources sit between them and
strap to the rails. NMOS hugs the VSS rail, PMOS the VDD rail; the gate runs between them
and turns right at track 5 to the poly contact under the A bar.
"""
from onslew.layout.builder import CellBuilder
from onslew.pdk.rules import R, up
from onslew.pdk.template import T

WN, WP = 0.74, 1.12          # device widths (um); the CDL states them again, LVS compares
SITES = 3


def build():
    c = CellBuilder("ons_inv_1", SITES)
    c.frame()
    ln, lp = R["Gat_a1"], R["Gat_a2"]       # 1.2 V NFET/PFET minimum channel length
    cc, cf, ca = R["Cnt_c"], R["Cnt_f"], R["Cnt_a"]
    half = T.pin_w / 2

    # x: drain contact column, gate, source contact column
    xd0 = up(T.act_in + cc)
    xg0 = xd0 + ca + cf
    xg1 = xg0 + max(ln, lp)
    xs0 = xg1 + cf
    xa0, xa1 = T.act_in, xs0 + ca + cc
    # y: NMOS at the bottom of its band, PMOS at the top of its band
    n0, n1 = T.n_lo, T.n_lo + WN
    p0, p1 = T.p_hi - WP, T.p_hi
    c.rect("Activ.drawing", xa0, n0, xa1, n1)
    c.rect("Activ.drawing", xa0, p0, xa1, p1)

    # gate, with end caps (Gat.c), and the poly pad under A at track 5
    ya = T.track_y(5)
    xa = T.x_site(2)
    pad = ca / 2 + R["Cnt_d"]
    c.rect("GatPoly.drawing", xg0, n0 - R["Gat_c"], xg1, p1 + R["Gat_c"])
    c.rect("GatPoly.drawing", xg0, ya - pad, xa + pad, ya + pad)
    c.contacts(xa - ca / 2, xa + ca / 2, ya - ca / 2, ya + ca / 2)

    # contacts in the diffusions
    dn = c.contacts(xd0, xd0 + ca, n0 + cc, n1 - cc)
    dp = c.contacts(xd0, xd0 + ca, p0 + cc, p1 - cc)
    sn = c.contacts(xs0, xs0 + ca, n0 + cc, n1 - cc)
    sp = c.contacts(xs0, xs0 + ca, p0 + cc, p1 - cc)
    end = R["M1_c1"]

    # source straps to the rails
    c.rect("Metal1.drawing", xs0, 0, xs0 + ca, max(b[3] for b in sn) + end)
    c.rect("Metal1.drawing", xs0, min(b[1] for b in sp) - end, xs0 + ca, T.H)

    # pins: Y bar over the drains on site 0, A bar over the poly contact on site 2
    xy = T.x_site(0)
    c.pin("Y", xy - half, min(b[1] for b in dn) - end, xy + half, max(b[3] for b in dp) + end)
    c.pin("A", xa - half, T.track_y(2) - half, xa + half, T.track_y(8) + half)
    return c
