"""ons_sdff_1: the semidynamic flip-flop of Klass et al. 1999 (Fig. 3), conditional shutoff.

Drawn with onslew.columns: devices and their sizes come from the hand CDL (ons_sdff_1.cdl);
this file says where each device goes and how the nets are wired.

Left to right (N row / P row; [gate] between nodes):
  pulse generator  INV2, INV1:  CKD [CKB] VSS [CLK] CKB          (same in both rows)
  shutoff NAND:                 S [CKD] ns [X] VSS  /  VDD [CKD] S [X] VDD
  first stage + keeper:         VSS [S] n2 [CLK] n1 [D] X [XB] VSS [X] XB
                                VDD  .   .  [CLK]  X  .  [XB] VDD [X] XB   (MPPRE on the CLK column)
  second stage + latch:         VSS [CLK] n3 [X] Y [Q_N] VSS [Y] Q_N
                                VDD  .  [X] Y [Q_N] VDD [Y] Q_N

Routing channel between the rows, five Metal1 rows from the NMOS up:
  rn   local NMOS-side wires (drain to gate)
  rx   the X bus (NAND, keeper, second stage gates and the stack's drain)
  rc   the CLK bus (INV1, MNEVC/MPPRE, MNYC) with the CLK pin bar
  rp2  local PMOS-side wires (a second row where two cross)
  rp   local PMOS-side wires
A net whose NMOS and PMOS drains must meet across the buses meets through the poly column of
a gate it drives (CKB, S, X, XB, Y), so that no Metal1 crosses a bus. Only CKD (left of every
bus) and Q_N (right of every bus, the output pin) have a straight strap.
"""
from pathlib import Path

from onslew.columns import BREAK, C, Columns, G, Slot
from onslew.layout import CellBuilder
from onslew.rules import R, snap, up, down
from onslew.template import T

NAME = "ons_sdff_1"
CDL = Path(__file__).with_name(f"{NAME}.cdl")


def slots(cond=True):
    """The slot list; cond=False gives ons_sdff_u_1 (S from an inverter MN3/MP3)."""
    H = T.H
    s = [
        # pulse generator: INV2 (CKB -> CKD), INV1 (CLK -> CKB)
        Slot(n=C("CKD", at="hi"), p=C("CKD", at="lo")),                     # 0
        Slot(n=G("MN2"), p=G("MP2")),                                        # 1  CKB
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H), gap=0.02),       # 2
        Slot(n=G("MN1"), p=G("MP1")),                                        # 3  CLK
        Slot(n=C("CKB", at="hi"), p=C("CKB", at="lo")),                      # 4
        Slot(n=BREAK, p=BREAK),
    ]
    if cond:
        s += [
            # shutoff NAND(CKD, X) -> S
            Slot(n=C("S", at="hi"), p=C("VDD", at="hi", to=H)),              # 6
            Slot(n=G("MN3A"), p=G("MP3A")),                                  # 7  CKD
            Slot(p=C("S", at="lo")),                                         # 8
            Slot(n=G("MN3B"), p=G("MP3B")),                                  # 9  X
            Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),             # 10
        ]
    else:
        s += [
            # shutoff inverter CKD -> S (unconditional)
            Slot(n=C("S", at="hi"), p=C("S", at="lo")),                      # 6
            Slot(n=G("MN3"), p=G("MP3")),                                    # 7  CKD
            Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),             # 8
        ]
    s += [
        # first stage: stack S - CLK - D from VSS to X, precharge on the CLK column, keeper
        Slot(n=G("MNEVS"), gap=0.085),                                       # S
        Slot(n=G("MNEVC"), p=G("MPPRE"), gap=0.09),                          # CLK
        Slot(n=G("MNEVD"), gap=0.085, align=True),                           # D (pin bar)
        Slot(n=C("X", at="hi"), p=C("X", at="lo"), gap=0.105),
        Slot(n=G("MNK4"), p=G("MPK4")),                                      # XB
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MNK3"), p=G("MPK3")),                                      # X
        Slot(n=C("XB", at="hi"), p=C("XB", at="lo")),
        Slot(n=BREAK, p=BREAK),
        # second stage and latch
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MNYC")),                                                   # CLK
        Slot(n=G("MNYX"), p=G("MPY"), gap=0.17),                             # X
        Slot(n=C("Y", at="hi"), p=C("Y", at="lo")),
        Slot(n=G("MNFB"), p=G("MPFB")),                                      # Q_N
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MNO"), p=G("MPO")),                                        # Y
        Slot(n=C("Q_N"), p=C("Q_N"), align=True),                          # (pin bar)
    ]
    return s


def rows(col):
    """Channel rows (Metal1 centre lines), from the device bands and the rules."""
    nt = max(col.band("n", d.w)[1] for d in col.dev.values() if d.nmos)
    pb = min(col.band("p", d.w)[0] for d in col.dev.values() if not d.nmos)
    lift = max(R["Cnt_e"] + R["Cnt_a"] / 2,                        # pad contact clear of Activ
               -R["Cnt_c"] + R["M1_c1"] + R["M1_b"] + R["M1_a"] / 2)  # wire clear of a supply strap
    rn, rp = up(nt + lift), down(pb - lift)
    pitch = R["M1_a"] + R["M1_b"]
    if rp - rn < 4 * pitch - 1e-9:
        raise ValueError(f"channel {rn}..{rp} too low for five rows at {pitch}: devices too wide")
    step = (rp - rn) / 4
    return {"rn": rn, "rx": snap(rn + step), "rc": snap(rn + 2 * step),
            "rp2": snap(rn + 3 * step), "rp": rp}


def build(name=NAME, cdl=CDL, cond=True):
    cb = CellBuilder(name, 1)
    col = Columns(cb, cdl, slots(cond))
    width = col.place()
    sites = int(-(-round(width / T.W, 6) // 1))
    cb.sites, cb.w = sites, snap(sites * T.W)
    cb.frame()
    col.draw()
    y = rows(col)
    route(col, y, cond)
    col.finish()
    return cb


def route(col, y, cond):
    """Wires of the cell; slot numbers are looked up by what sits in them."""
    cb = col.cb
    idx = {}
    for i, s in enumerate(col.slots):
        for row in ("n", "p"):
            t = getattr(s, row)
            if isinstance(t, G):
                idx[t.dev] = i
    def cnode(i, row):
        return col.node(i, row)

    xc = col.xc
    rn, rx, rc, rp2, rp = y["rn"], y["rx"], y["rc"], y["rp2"], y["rp"]
    H = T.H

    # CKD: straight strap at slot 0, then along rx to the shutoff gate's column
    i_ckd_gate = idx["MN3A"] if cond else idx["MN3"]
    n0, p0 = cnode(0, "n"), cnode(0, "p")
    col.wire([(xc(0), n0.conts[-1][3]), (xc(0), p0.conts[0][1])])
    col.poly_contact(i_ckd_gate, rx)
    col.wire([(xc(0), rx), (xc(i_ckd_gate), rx)])

    # CKB: drains at slot 4, gate column of INV2 (slot 1), on rn and rp
    i, dk = idx["MN2"], 0.135            # pads shifted off the CKD strap
    col.poly_contact(i, rn, dx=dk)
    col.poly_contact(i, rp, dx=dk)
    col.wire([(xc(4), cnode(4, "n").conts[-1][3]), (xc(4), rn), (xc(i) + dk, rn)])
    col.wire([(xc(4), cnode(4, "p").conts[0][1]), (xc(4), rp), (xc(i) + dk, rp)])

    # CLK bus on rc: INV1, MNEVC/MPPRE, MNYC
    clk = [idx["MN1"], idx["MNEVC"], idx["MNYC"]]
    for i in clk:
        col.poly_contact(i, rc)
    col.wire([(xc(clk[0]), rc), (xc(clk[-1]), rc)])

    # S: NMOS drain -> rn -> MNEVS column; PMOS drain -> rp -> MNEVS column
    i_s = idx["MNEVS"]
    sn = 6
    sp = 8 if cond else 6
    col.poly_contact(i_s, rn, mark="S_contact")
    col.poly_contact(i_s, rp)
    col.wire([(xc(sn), cnode(sn, "n").conts[-1][3]), (xc(sn), rn), (xc(i_s), rn)])
    col.wire([(xc(sp), cnode(sp, "p").conts[0][1]), (xc(sp), rp), (xc(i_s), rp)])

    # X: the bus on rx from the NAND's X gate (or the stack) to MNYX/MPY
    ix_n = [i for i, s in enumerate(col.slots) if isinstance(s.n, C) and s.n.net == "X"][0]
    ix_p = [i for i, s in enumerate(col.slots) if isinstance(s.p, C) and s.p.net == "X"][0]
    i_k3, i_y = idx["MNK3"], idx["MNYX"]
    xs = ([idx["MN3B"]] if cond else []) + [i_k3, i_y]
    for i in xs:
        col.poly_contact(i, rx)
    x_left = xc(xs[0]) if cond else xc(ix_n)
    col.wire([(x_left, rx), (xc(i_y), rx)])
    col.wire([(xc(ix_n), cnode(ix_n, "n").conts[-1][3]), (xc(ix_n), rx)])
    col.poly_contact(i_k3, rp2)
    col.wire([(xc(ix_p), cnode(ix_p, "p").conts[0][1]), (xc(ix_p), rp2), (xc(i_k3), rp2)])
    cut_x = snap((xc(i_k3) + xc(i_y)) / 2)
    cb.mark("X_cut", "Metal1.drawing", (cut_x - R["M1_b"] / 2, rx - R["M1_a"], cut_x + R["M1_b"] / 2, rx + R["M1_a"]))

    # XB: drains -> MNK4/MPK4 column on rn and rp
    ixb = [i for i, s in enumerate(col.slots) if isinstance(s.n, C) and s.n.net == "XB"][0]
    i_k4 = idx["MNK4"]
    col.poly_contact(i_k4, rn, dx=0.135)
    col.poly_contact(i_k4, rp, dx=0.135)
    col.wire([(xc(ixb), cnode(ixb, "n").conts[-1][3]), (xc(ixb), rn), (xc(i_k4) + 0.135, rn)])
    col.wire([(xc(ixb), cnode(ixb, "p").conts[0][1]), (xc(ixb), rp), (xc(i_k4) + 0.135, rp)])

    # D: pad on rn, pin bar down over the stack
    i_d = idx["MNEVD"]
    col.poly_contact(i_d, rn)
    half = T.pin_w / 2
    cb.pin("D", xc(i_d) - half, T.track_y(3) - half, xc(i_d) + half, rn + R["M1_a"] / 2)

    # CLK pin bar on the bus, reaching up to the next track line
    xk = T.x_site(4)
    cb.pin("CLK", xk - half, rc - R["M1_a"] / 2, xk + half, rp - R["M1_a"] / 2 - R["M1_b"])

    # Y: drains -> MNO/MPO column on rn and rp
    iy = [i for i, s in enumerate(col.slots) if isinstance(s.n, C) and s.n.net == "Y"][0]
    i_o = idx["MNO"]
    dy = -0.16
    col.poly_contact(i_o, rn, dx=dy)
    col.poly_contact(i_o, rp, dx=dy)
    col.wire([(xc(iy), cnode(iy, "n").conts[-1][3]), (xc(iy), rn), (xc(i_o) + dy, rn)])
    col.wire([(xc(iy), cnode(iy, "p").conts[0][1]), (xc(iy), rp), (xc(i_o) + dy, rp)])

    # Q_N: the output strap is the pin bar; it feeds MNFB/MPFB on rc
    iq = len(col.slots) - 1
    i_fb = idx["MNFB"]
    col.poly_contact(i_fb, rc)
    col.wire([(xc(i_fb), rc), (xc(iq), rc)])
    qn, qp = cnode(iq, "n"), cnode(iq, "p")
    half = T.pin_w / 2
    cb.pin("Q_N", xc(iq) - half, qn.conts[0][1] - R["M1_c1"], xc(iq) + half, qp.conts[-1][3] + R["M1_c1"])
