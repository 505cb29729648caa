"""The semidynamic flip-flop of Klass et al. 1999 (Fig. 3): the layout of both registers of the
family, draw(name, cdl, cond): conditional shutoff (cond, a NAND of CKD and X makes S) or
unconditional (S from an inverter MN3/MP3 of CKD). Each register's cells/<cell>/layout.py calls it.

Drawn with onslew.layout.columns: devices and their sizes come from the cell's hand CDL; this
module says where each device goes and how the nets are wired.

Left to right (N row / P row; [gate] between nodes):
  pulse generator  INV2, INV1:  CKD [CKB] VSS [CLK] CKB          (same in both rows)
  shutoff NAND:                 S [CKD] ns [X] VSS  /  VDD [CKD] S [X] VDD
  first stage + keeper:         VSS [S] n2 [CLK] n1 [D] X [XB] VSS [X] XB
                                VDD  .   .  [CLK]  X  .  [XB] VDD [X] XB   (MPPRE on the CLK column)
  second stage + latch:         VSS [CLK] n3 [X] Y [Q_N] VSS [Y] Q_N
                                VDD  .  [X] Y [Q_N] VDD [Y] Q_N

Routing channel between the rows, five Metal1 rows from the NMOS up:
  rn   local NMOS-side wires (drain to gate)
  rx   the X bus (the stack's drain, keeper and second stage gates)
  rc   the CLK bus (INV1, MNEVC/MPPRE, MNYC) with the CLK pin bar
  rp2  X on the PMOS side: precharge drain, NAND and keeper gates
  rp   local PMOS-side wires
A net whose NMOS and PMOS drains must meet across the buses meets through the poly column of
a gate it drives (CKB, S, X, XB, Y), so that no Metal1 crosses a bus. Only CKD (left of every
bus) and Q_N (right of every bus, the output pin) have a straight strap.
"""
from onslew.layout.builder import CellBuilder
from onslew.layout.columns import BREAK, C, Columns, G, Slot
from onslew.pdk.rules import down, R, snap, up
from onslew.pdk.template import T

def slots(cond=True):
    """The slot list; cond=False gives the unconditional shutoff (S from an inverter MN3/MP3)."""
    H = T.H
    s = [
        # pulse generator: INV2 (CKB -> CKD), INV1 (CLK -> CKB)
        Slot(n=C("CKD", at="hi"), p=C("CKD", at="lo")),
        Slot(n=G("MN2"), p=G("MP2")),                                        # CKB
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MN1"), p=G("MP1")),                                        # CLK
        Slot(n=C("CKB", at="hi"), p=C("CKB", at="lo")),
        Slot(n=BREAK, p=BREAK),
    ]
    if cond:
        s += [
            # shutoff NAND(CKD, X) -> S
            Slot(n=C("S", at="hi"), p=C("VDD", at="hi", to=H)),
            Slot(n=G("MN3A"), p=G("MP3A")),                                  # CKD
            Slot(p=C("S", at="lo")),
            Slot(n=G("MN3B"), p=G("MP3B")),                                  # X
            Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        ]
    else:
        s += [
            # shutoff inverter CKD -> S (unconditional)
            Slot(n=C("S", at="hi"), p=C("S", at="lo")),
            Slot(n=G("MN3"), p=G("MP3")),                                    # CKD
            Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        ]
    s += [
        # first stage: stack S - CLK - D from VSS to X, precharge on the CLK column, keeper
        Slot(n=G("MNEVS")),                                                  # S
        Slot(n=G("MNEVC"), p=G("MPPRE")),                                    # CLK
        Slot(n=G("MNEVD"), align=True),                                      # D (pin bar)
        Slot(n=C("X", at="hi"), p=C("X", at="lo")),
        Slot(n=G("MNK4"), p=G("MPK4")),                                      # XB
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MNK3"), p=G("MPK3")),                                      # X
        Slot(n=C("XB", at="hi"), p=C("XB", at="lo")),
        Slot(n=BREAK, p=BREAK),
        # second stage and latch
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MNYC")),                                                   # CLK
        Slot(n=G("MNYX"), p=G("MPY")),                                       # X
        Slot(n=C("Y", at="hi"), p=C("Y", at="lo")),
        Slot(n=G("MNFB"), p=G("MPFB")),                                      # Q_N
        Slot(n=C("VSS", to=0.0), p=C("VDD", at="hi", to=H)),
        Slot(n=G("MNO"), p=G("MPO")),                                        # Y
        Slot(n=C("Q_N"), p=C("Q_N"), align=True),                            # (pin bar)
    ]
    return s


# Sizes that the routing needs beyond the device rules, all from the rule table:
PAD = R["Cnt_a"] + 2 * R["Cnt_d"]          # poly pad side
LAND = R["Cnt_a"] / 2 + R["M1_c1"]          # half length of a pad's Metal1 landing
STRAP = R["Cnt_a"] / 2                      # half width of a contact strap


def index(col):
    """{device: slot} and {(net, row): [slots of its contacted nodes]}."""
    dev, node = {}, {}
    for i, s in enumerate(col.slots):
        for row in ("n", "p"):
            t = getattr(s, row)
            if isinstance(t, G):
                dev[t.dev] = i
            elif isinstance(t, C):
                node.setdefault((t.net, row), []).append(i)
    return dev, node


def constrain(col):
    """Room for pads and pin bars: centre-to-centre distances (Columns.keep)."""
    dev, node = index(col)
    L = {d: col.dev[d].l for d in col.dev}
    beside = lambda a, b: PAD / 2 + R["Gat_b"] + L[b] / 2     # noqa: E731  pad on a clear of column b
    off_strap = LAND + R["M1_b"] + STRAP                       # pad landing clear of a strap
    # CKB's pads on INV2 are shifted right off the CKD strap by ckb_shift(); INV1's column
    # stays clear of the shifted pad
    col.keep(dev["MN2"], dev["MN1"], ckb_shift(col) + beside("MN2", "MN1"))
    # the stack: S pads beside the CLK column, the CLK pad beside the S column, the D pad
    # beside the CLK column
    col.keep(dev["MNEVS"], dev["MNEVC"], max(beside("MNEVS", "MNEVC"), beside("MNEVC", "MNEVS")))
    col.keep(dev["MNEVC"], dev["MNEVD"], beside("MNEVD", "MNEVC"))
    ix = node[("X", "n")][0]
    col.keep(dev["MNEVD"], ix, off_strap)                      # D pad landing / X strap
    col.keep(ix, dev["MNK4"], off_strap)                       # X strap / XB pads
    # second stage: CLK and X pads on adjacent rows and columns; the X pad, the Y strap and
    # the Q_N pad; the Y pad and the Q_N pin bar
    col.keep(dev["MNYC"], dev["MNYX"], PAD + R["Gat_b"])
    iy = node[("Y", "n")][0]
    col.keep(dev["MNYX"], iy, off_strap)
    col.keep(iy, dev["MNFB"], off_strap)
    col.keep(dev["MNO"], node[("Q_N", "n")][0], LAND + R["M1_b"] + T.pin_w / 2)


def ckb_shift(col):
    """How far CKB's pads on INV2's column move right so that their landings clear the CKD
    strap left of it (INV2 sits Cnt.f from that strap's contacts)."""
    return max(0.0, R["M1_b"] + LAND - (R["Cnt_f"] + col.dev["MN2"].l / 2))


def clear(col, row, i0, i1):
    """The lowest Metal1 row centre above the NMOS (row 'n') or the highest below the PMOS (row
    'p') of slots i0..i1 that a pad or a wire may use: a poly contact keeps Cnt.e from Activ, a
    wire keeps M1.b from a supply strap (which ends M1.c1 past a contact Cnt.c inside Activ)."""
    lift = max(R["Cnt_e"] + R["Cnt_a"] / 2,
               -R["Cnt_c"] + R["M1_c1"] + R["M1_b"] + R["M1_a"] / 2)
    ds = [d for i in range(i0, i1 + 1) for r, d in col.gates.get(i, {}).items() if r == row]
    if row == "n":
        return up(max(col.band("n", d.w)[1] for d in ds) + lift)
    return down(min(col.band("p", d.w)[0] for d in ds) - lift)


def draw(name, cdl, cond=True):
    """The CellBuilder of the register `name` from its hand CDL `cdl`."""
    cb = CellBuilder(name, 1)
    col = Columns(cb, cdl, slots(cond))
    constrain(col)
    width = col.place()
    sites = int(-(-round(width / T.W, 6) // 1))
    cb.sites, cb.w = sites, snap(sites * T.W)
    cb.frame()
    col.draw()
    route(col, cond)
    col.finish()
    return cb


def route(col, cond):
    """Wires of the cell; slots are found by what sits in them, rows by the devices under them."""
    cb = col.cb
    slots = col.slots
    idx, _ = index(col)

    def node_at(net, row, after=0):
        return next(i for i, s in enumerate(slots) if i >= after and isinstance(getattr(s, row), C)
                    and getattr(s, row).net == net)

    brk = [i for i, s in enumerate(slots) if s.n is BREAK]
    g1, g4 = (0, brk[0] - 1), (brk[-1] + 1, len(slots) - 1)
    g23 = (brk[0] + 1, brk[-1] - 1)
    xc = col.xc
    pitch = R["M1_a"] + R["M1_b"]
    half = T.pin_w / 2
    top = lambda i, row: col.node(i, row).conts[-1][3]      # noqa: E731
    bot = lambda i, row: col.node(i, row).conts[0][1]       # noqa: E731

    # rows: local ones on either side, two buses (X below CLK) across the whole cell
    rn1, rn3 = clear(col, "n", *g1), clear(col, "n", *g23)
    rx = up(max(rn1, rn3) + pitch)
    rc = up(rx + pitch)
    rp1, rp3 = clear(col, "p", *g1), clear(col, "p", *g23)
    rp2 = up(rc + pitch)
    for name, lo, hi in (("rc/rp1", rc, rp1), ("rp2/rp3", rp2, rp3)):
        if hi - lo < pitch - 1e-9:
            raise ValueError(f"{cb.name}: rows {name} at {lo}/{hi}: the channel is too low for these devices")

    # CKD: straight strap at the left end, then along rx to the shutoff gate's column
    i_ckd_gate = idx["MN3A"] if cond else idx["MN3"]
    col.wire([(xc(0), top(0, "n")), (xc(0), bot(0, "p"))])
    col.poly_contact(i_ckd_gate, rx)
    col.wire([(xc(0), rx), (xc(i_ckd_gate), rx)])
    cb.name_net("CKD", xc(0), rx)

    # CKB: drains -> INV2's column on rn1 and rp1 (pads shifted off the CKD strap)
    i, dk = idx["MN2"], ckb_shift(col)
    ick = node_at("CKB", "n")
    for y, row, end in ((rn1, "n", top), (rp1, "p", bot)):
        col.poly_contact(i, y, dx=dk)
        col.wire([(xc(ick), end(ick, row)), (xc(ick), y), (xc(i) + dk, y)])

    # CLK bus on rc: INV1, MNEVC/MPPRE, MNYC; the pin bar reaches up over the next track line
    clk = [idx["MN1"], idx["MNEVC"], idx["MNYC"]]
    for i in clk:
        col.poly_contact(i, rc)
    col.wire([(xc(clk[0]), rc), (xc(clk[-1]), rc)])
    xk = T.x_site(4)
    track = T.track_y(int(-(-round(rc / T.track_y(1), 6) // 1)))
    cb.pin("CLK", xk - half, rc - R["M1_a"] / 2, xk + half,
           max(rc + R["M1_a"] / 2, track + R["V1_a"] / 2 + R["V1_c1"]))

    # S: NMOS drain -> rn3 -> MNEVS column; PMOS drain -> rp3 -> the same column
    i_s = idx["MNEVS"]
    sn, sp = node_at("S", "n"), node_at("S", "p")
    col.poly_contact(i_s, rn3, mark="S_contact")
    col.poly_contact(i_s, rp3)
    col.wire([(xc(sn), top(sn, "n")), (xc(sn), rn3), (xc(i_s), rn3)])
    cb.name_net("S", xc(sn), rn3)
    col.wire([(xc(sp), bot(sp, "p")), (xc(sp), rp3), (xc(i_s), rp3)])

    # X: the bus on rx from the stack's drain to MNYX/MPY; the PMOS drain reaches it on rp2
    # through the keeper's X column, and on the same wire the NAND's X gate (so that the X bus
    # does not run beside the CLK bus over the NAND: less coupling into X as CLK rises)
    ix_n, ix_p = node_at("X", "n"), node_at("X", "p")
    i_k3, i_y = idx["MNK3"], idx["MNYX"]
    for i in (i_k3, i_y):
        col.poly_contact(i, rx)
    col.wire([(xc(ix_n), rx), (xc(i_y), rx)])
    col.wire([(xc(ix_n), top(ix_n, "n")), (xc(ix_n), rx)])
    cb.name_net("X", xc(ix_n), rx)
    xp = ([idx["MN3B"]] if cond else []) + [i_k3]
    for i in xp:
        col.poly_contact(i, rp2)
    col.wire([(xc(ix_p), bot(ix_p, "p")), (xc(ix_p), rp2)])
    ends = [xc(i) for i in xp + [ix_p]]
    col.wire([(min(ends), rp2), (max(ends), rp2)])
    cut = snap((xc(i_k3) + xc(i_y)) / 2)
    cb.mark("X_cut", "Metal1.drawing", (cut - R["M1_b"] / 2, rx - R["M1_a"], cut + R["M1_b"] / 2, rx + R["M1_a"]))

    # XB: drains -> MNK4/MPK4 column on rn3 and rp3
    ixb, i_k4 = node_at("XB", "n"), idx["MNK4"]
    for y, row, end in ((rn3, "n", top), (rp3, "p", bot)):
        col.poly_contact(i_k4, y)
        col.wire([(xc(ixb), end(ixb, row)), (xc(ixb), y), (xc(i_k4), y)])

    # D: pad on rn3, the pin bar from there down over the stack
    i_d = idx["MNEVD"]
    col.poly_contact(i_d, rn3)
    cb.pin("D", xc(i_d) - half, T.track_y(3) - half, xc(i_d) + half, rn3 + R["M1_a"] / 2)

    # second stage and latch: Y and Q_N straps; Y -> MNO/MPO on rx, Q_N -> MNFB/MPFB one pad
    # and a poly space above it
    iy, iq = node_at("Y", "n", g4[0]), g4[1]
    i_o, i_fb = idx["MNO"], idx["MNFB"]
    col.wire([(xc(iy), top(iy, "n")), (xc(iy), bot(iy, "p"))])
    cb.name_net("Y", xc(iy), rx)
    yq = up(rx + PAD + R["Gat_b"])
    if yq > clear(col, "p", i_fb, iq):
        raise ValueError(f"{cb.name}: no room for the Q_N row at {yq}")
    col.poly_contact(i_o, rx)
    col.wire([(xc(iy), rx), (xc(i_o), rx)])
    col.poly_contact(i_fb, yq)
    col.wire([(xc(i_fb), yq), (xc(iq), yq)])
    cut = snap((xc(i_o) + xc(iq)) / 2)
    cb.mark("QN_feedback_cut", "Metal1.drawing",
            (cut - R["M1_b"] / 2, yq - R["M1_a"], cut + R["M1_b"] / 2, yq + R["M1_a"]))
    qn, qp = col.node(iq, "n"), col.node(iq, "p")
    cb.pin("Q_N", xc(iq) - half, qn.conts[0][1] - R["M1_c1"], xc(iq) + half, qp.conts[-1][3] + R["M1_c1"])
