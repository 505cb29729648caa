"""ons_tie: tie-high and tie-low in one cell, 4 sites. Devices and sizes from ons_tie.cdl.

Circuit (README.md): an inner cross-coupled pair holds X at VSS and Y at VDD (MNX, MPY, loaded
by gates only); MP drives HI from VDD with its gate on X, MN drives LO to VSS with its gate on Y.

Five slots, left to right (N row / P row; [gate] between nodes):
  N:  X   [MNX] VSS [MN]  LO          every NMOS gate is Y
  P:  HI  [MP]  VDD [MPY] Y           every PMOS gate is X
HI's drain contacts lie under the HI pin bar on site 0, LO's under the LO pin bar on site 3;
the shared source columns strap to the rails. In the channel two poly bridges join the gate
columns: Y's (low, Cnt.e above the NMOS Activ) joins both NMOS gates, X's (high, Cnt.e below the
PMOS Activ) joins both PMOS gates, a pad height and Gat.b apart. X's drain strap rises on site 0
to a pad on the X bridge; Y's drain strap comes down on site 3 to a pad on the Y bridge. The
output pins reach into nothing but their own contacts, so nothing crosses. The channel that the
two bridges need (2 Cnt.e + 2 contacts + 2 Cnt.d + Gat.b) sets the sum of the widths: the
NMOS and PMOS bands less that channel (README.md).
"""
from pathlib import Path

from onslew.layout.columns import C, Columns, G, Slot
from onslew.layout.builder import CellBuilder
from onslew.pdk.rules import R, down, snap, up
from onslew.pdk.template import T

NAME = "ons_tie"
CDL = Path(__file__).with_name(f"{NAME}.cdl")
SITES = 4
HI_SITE, LO_SITE = 0, 3


def slots():
    return [
        Slot(n=C("X", at="hi"), p=C("HI", at="hi")),
        Slot(n=G("MNX"), p=G("MP")),
        Slot(n=C("VSS", at="lo", to=0.0), p=C("VDD", at="hi", to=T.H)),
        Slot(n=G("MN"), p=G("MPY")),
        Slot(n=C("LO", at="lo"), p=C("Y", at="lo")),
    ]


def build():
    cb = CellBuilder(NAME, SITES)
    col = Columns(cb, CDL, slots())
    # the columns at their closest, then the room left spread evenly between them: the last
    # node's contact ends Cnt.c + the Activ inset from the cell's right edge
    slack = snap(cb.w - col.place())
    if slack < -1e-9:
        raise ValueError(f"{NAME}: the columns need {cb.w - slack} um, {SITES} sites give {cb.w}")
    step = down(slack / (len(col.slots) - 1))
    for s in col.slots[1:-1]:
        s.gap = step
    col.slots[-1].gap = snap(slack - step * (len(col.slots) - 2))
    if abs(col.place() - cb.w) > 1e-9:
        raise ValueError(f"{NAME}: the columns do not fill the {SITES} sites")
    cb.frame()
    col.draw()

    a = R["Cnt_a"]
    gl, gr = 1, 3                          # the two gate columns
    yn = max(col.band("n", col.dev[d].w)[1] for d in ("MNX", "MN"))     # NMOS Activ top
    yp = min(col.band("p", col.dev[d].w)[0] for d in ("MP", "MPY"))     # PMOS Activ bottom
    lift = R["Cnt_e"] + a / 2              # a poly contact's centre from the Activ
    h = a / 2 + R["Cnt_d"]                 # half a pad
    y_y = up(yn + lift)                    # Y's bridge, over the NMOS gates
    y_x = down(yp - lift)                  # X's bridge, under the PMOS gates
    if y_x - y_y < 2 * h + R["Gat_b"] - 1e-9:
        raise ValueError(f"{NAME}: the NMOS and PMOS widths leave {snap(yp - yn)} um between the "
                         f"bands; the two bridges need {snap(2 * lift + 2 * h + R['Gat_b'])}")

    # Y: pad on MN's column, the bridge to MNX's column; X: pad on MP's column, bridge to MPY's
    col.poly_contact(gr, y_y, row="n", mark="Y_contact")
    col.extend_poly(gl, y_y, row="n")
    col.poly_contact(gl, y_x, row="p", mark="X_contact")
    col.extend_poly(gr, y_x, row="p")
    for y in (y_y, y_x):
        cb.rect("GatPoly.drawing", col.xc(gl) - h, y - h, col.xc(gr) + h, y + h)

    # X: drain strap up to the X pad's row, then across to the pad; Y: down, then across
    xn, yn_ = col.node(0, "n"), col.node(4, "p")
    col.wire([(col.xc(0), xn.conts[-1][3]), (col.xc(0), y_x), (col.xc(gl), y_x)])
    col.wire([(col.xc(4), yn_.conts[0][1]), (col.xc(4), y_y), (col.xc(gr), y_y)])

    # pins over the output drains
    half, end = T.pin_w / 2, R["M1_c1"]
    for net, k, node in (("HI", HI_SITE, col.node(0, "p")), ("LO", LO_SITE, col.node(4, "n"))):
        x = T.x_site(k)
        if not (x - half <= node.x0 and node.x1 <= x + half):
            raise ValueError(f"{NAME}: {net}'s contacts {node.x0}..{node.x1} are not under its "
                             f"bar on site {k}")
        cb.pin(net, x - half, node.conts[0][1] - end, x + half, node.conts[-1][3] + end)
    col.finish()
    return cb
