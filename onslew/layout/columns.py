"""Cells drawn as columns: the NMOS row near the VSS rail, the PMOS row near the VDD rail, and a
routing channel between them.

A cell is a list of slots, left to right. In each row a slot holds a gate (`G(device)`), a
contacted diffusion node (`C(net, ...)`) or nothing (`None`); `BREAK` ends a diffusion strip.
Between two gates with nothing between them in a row lies an uncontacted shared node (a series
stack). The x position of every slot is solved from the rules (`place`): gate to contact Cnt.f,
gate to gate Gat.b, a strip end Cnt.c then Act.b to the next strip, plus any extra gap a slot
asks for. Device widths, lengths and the nets of every terminal come from the cell's hand CDL:
the layout names devices, the CDL sizes them, and LVS compares the two. The nets the slots claim
are checked against the CDL as the cell is drawn, so a slot list that does not follow the
circuit is an error before any DRC or LVS runs.

Routing is written by hand in the cell's layout.py on top of this: channel rows (M1 y
positions), poly contacts on gate columns (`poly_contact`), Metal1 wires (`wire`) and pin bars
(`pin`), all named by slot and row, never by a typed coordinate.
"""
import math
from dataclasses import dataclass, field

from onslew.library.netlist import devices
from onslew.pdk.rules import R, snap, up
from onslew.pdk.template import T


# ------------------------------------------------------------------ slot tokens
@dataclass
class G:
    """The gate of a device (named as in the CDL)."""
    dev: str


@dataclass
class C:
    """A contacted diffusion node of `net`. ncont: how many contacts (None: as many as fit),
    at: 'lo' or 'hi' (which end of the node they sit at). to: extend the contact strap in
    Metal1 to this y (a rail or a channel row)."""
    net: str
    ncont: int = None
    at: str = "lo"
    to: float = None


class _Break:
    def __repr__(self):
        return "BREAK"


BREAK = _Break()


@dataclass
class Slot:
    n: object = None
    p: object = None
    gap: float = 0.0          # extra space before this slot (um, snapped to the grid)
    align: bool = False       # move right until the slot's centre is a site centre (pin bars)
    x: float = None           # left edge, solved by place()
    w: float = 0.0            # width of the slot's features


@dataclass
class Node:
    """A solved contacted node: its row, x range of the contact column, Activ y range, contacts."""
    row: str
    net: str
    x0: float
    x1: float
    y0: float
    y1: float
    conts: list = field(default_factory=list)


class Columns:
    """Slots of one cell on a CellBuilder. Rows: 'n' (NMOS, bottom at T.n_lo), 'p' (PMOS, top at
    T.p_hi)."""

    def __init__(self, cb, cdl, slots):
        self.cb = cb
        self.dev = devices(cdl, cb.name)
        self.slots = slots
        self.nodes = {}        # (slot index, row) -> Node
        self.gates = {}        # slot index -> {'n': Device|None, 'p': Device|None, x0, x1}
        self.pads = []         # (slot, y, x centre, net)
        self.keeps = []        # (slot a, slot b, d): centre of b at least d right of centre of a
        self._check_tokens()

    # -------------------------------------------------------------- consistency with the CDL
    def _row_tokens(self, row):
        """[(slot index, token)] of one row, breaks included."""
        return [(i, getattr(s, row)) for i, s in enumerate(self.slots) if getattr(s, row) is not None]

    def _strips(self, row):
        """Diffusion strips of a row: lists of (slot index, token) between breaks."""
        strips, cur = [], []
        for i, t in self._row_tokens(row):
            if t is BREAK:
                if cur:
                    strips.append(cur)
                cur = []
            else:
                cur.append((i, t))
        if cur:
            strips.append(cur)
        return strips

    def _check_tokens(self):
        used = set()
        for row in ("n", "p"):
            for strip in self._strips(row):
                if not isinstance(strip[0][1], C) or not isinstance(strip[-1][1], C):
                    raise ValueError(f"{self.cb.name}: a {row} strip must start and end with a contacted node: {strip}")
                for (i, a), (j, b) in zip(strip, strip[1:]):
                    if isinstance(a, C) and isinstance(b, C):
                        raise ValueError(f"{self.cb.name}: slots {i} and {j} ({row}): two nodes with no gate between")
                # nets along the strip follow the devices' terminals
                nets = []           # node net between consecutive gates
                for k, (i, t) in enumerate(strip):
                    if isinstance(t, G):
                        d = self.dev.get(t.dev)
                        if d is None:
                            raise ValueError(f"{self.cb.name}: slot {i}: no device {t.dev} in the CDL")
                        if d.nmos != (row == "n"):
                            raise ValueError(f"{self.cb.name}: slot {i}: {t.dev} is in the wrong row")
                        if t.dev in used:
                            raise ValueError(f"{self.cb.name}: {t.dev} drawn twice")
                        used.add(t.dev)
                        left = strip[k - 1][1]
                        right = strip[k + 1][1]
                        ln = left.net if isinstance(left, C) else None
                        rn = right.net if isinstance(right, C) else None
                        sd = {d.d, d.s}
                        for side, net in (("left", ln), ("right", rn)):
                            if net is not None and net not in sd:
                                raise ValueError(f"{self.cb.name}: slot {i}: {t.dev} has no terminal {net} "
                                                 f"({side}); it joins {d.d} and {d.s}")
                        nets.append((d, ln, rn))
                # uncontacted shared nodes: the two gates share a terminal
                for (i, a), (j, b) in zip(strip, strip[1:]):
                    if isinstance(a, G) and isinstance(b, G):
                        da, db = self.dev[a.dev], self.dev[b.dev]
                        if not ({da.d, da.s} & {db.d, db.s}):
                            raise ValueError(f"{self.cb.name}: {a.dev} and {b.dev} share no node")
        missing = set(self.dev) - used
        if missing:
            raise ValueError(f"{self.cb.name}: devices of the CDL not drawn: {sorted(missing)}")

    # -------------------------------------------------------------- placement
    def keep(self, a, b, d):
        """Ask place() to put the centre of slot b at least d to the right of the centre of slot
        a (a < b): room that a pad or a pin bar needs beyond the device rules."""
        if not a < b:
            raise ValueError(f"{self.cb.name}: keep({a}, {b}): the first slot must lie left")
        self.keeps.append((a, b, d))

    def _w(self, t):
        if isinstance(t, G):
            return self.dev[t.dev].l
        if isinstance(t, C):
            return R["Cnt_a"]
        return 0.0

    def _height(self, row, t):
        return self.dev[t.dev].w if isinstance(t, G) else None

    def place(self):
        """Solve the left edge x of every slot (longest path over the spacing rules)."""
        n = len(self.slots)
        for s in self.slots:
            s.w = max(self._w(s.n), self._w(s.p))
        lo = [0.0] * n
        # first contact of each row: Activ inset + Cnt.c
        for row in ("n", "p"):
            toks = [(i, t) for i, t in self._row_tokens(row) if t is not BREAK]
            if toks:
                lo[toks[0][0]] = max(lo[toks[0][0]], T.act_in + R["Cnt_c"])
        x = [0.0] * n
        for i, s in enumerate(self.slots):
            xi = lo[i]
            if i:
                xi = max(xi, x[i - 1])      # slots never go backwards
            for a, b, d in self.keeps:
                if b == i:
                    xi = max(xi, x[a] + self.slots[a].w / 2 + d - s.w / 2)
            for row in ("n", "p"):
                prev = self._prev(row, i)
                t = getattr(s, row)
                if t is None or t is BREAK or prev is None:
                    continue
                j, pt, broke = prev
                xi = max(xi, x[j] + self._w(pt) + self._space(row, pt, t, broke, j, i))
            x[i] = up(xi + s.gap)
            if s.align:
                k = math.ceil(round((x[i] + s.w / 2 - T.x_site(0)) / T.W, 6))
                x[i] = snap(T.x_site(k) - s.w / 2)
        for s, xi in zip(self.slots, x):
            s.x = xi
        right = 0.0
        for row in ("n", "p"):
            toks = [(i, t) for i, t in self._row_tokens(row) if t is not BREAK]
            if toks:
                i, t = toks[-1]
                right = max(right, x[i] + self._w(t) + R["Cnt_c"] + T.act_in)
        self.width = right
        return right

    def _prev(self, row, i):
        """(slot, token, broke) of the last token of `row` before slot i."""
        broke = False
        for j in range(i - 1, -1, -1):
            t = getattr(self.slots[j], row)
            if t is BREAK:
                broke = True
            elif t is not None:
                return j, t, broke
        return None

    def _space(self, row, a, b, broke, i, j):
        if broke:
            return R["Cnt_c"] + R["Act_b"] + R["Cnt_c"]
        if isinstance(a, G) and isinstance(b, G):
            return R["Gat_b"]
        g, c = (a, b) if isinstance(a, G) else (b, a)
        # a node beside a gate of another width steps its Activ Gat.d from that gate's poly;
        # its contacts keep Cnt.c from the step
        other = self._other_gate(row, j if isinstance(a, G) else i, +1 if isinstance(a, G) else -1)
        if other is not None and self.dev[other[1].dev].w != self.dev[g.dev].w:
            return max(R["Cnt_f"], R["Gat_d"] + R["Cnt_c"])
        return R["Cnt_f"]

    def _other_gate(self, row, ci, direction):
        """(slot, token) of the gate on the far side of the contact in slot ci, in `row`, if the
        strip goes on."""
        k = ci + direction
        while 0 <= k < len(self.slots):
            t = getattr(self.slots[k], row)
            if t is BREAK:
                return None
            if isinstance(t, G):
                return k, t
            if isinstance(t, C):
                return None
            k += direction
        return None

    # -------------------------------------------------------------- geometry
    def xc(self, i):
        """Centre x of slot i."""
        s = self.slots[i]
        return snap(s.x + s.w / 2)

    def band(self, row, w):
        """(y0, y1) of a device of width w in row."""
        return (T.n_lo, snap(T.n_lo + w)) if row == "n" else (snap(T.p_hi - w), T.p_hi)

    def draw(self):
        """Activ of every strip and the diffusion contacts with their Metal1 straps. Then add
        poly contacts (poly_contact) and call finish() for the gate columns."""
        cb = self.cb
        for row in ("n", "p"):
            for strip in self._strips(row):
                last = len(strip) - 1
                for k, (i, t) in enumerate(strip):
                    if not isinstance(t, G):
                        continue
                    d = self.dev[t.dev]
                    y0, y1 = self.band(row, d.w)
                    xs = []
                    for side, kk in ((-1, k - 1), (+1, k + 1)):
                        ni, nt = strip[kk]
                        if isinstance(nt, G):              # shared uncontacted node
                            od = self.dev[nt.dev]
                            e = R["Gat_d"] if od.w < d.w else 0.0   # taller: step clear of its poly
                            xs.append(self.slots[ni].x + od.l + e if side < 0 else self.slots[ni].x - e)
                        elif kk in (0, last):              # strip end
                            xs.append(self.slots[ni].x - R["Cnt_c"] if side < 0
                                      else self.slots[ni].x + R["Cnt_a"] + R["Cnt_c"])
                        else:                              # node between this gate and another
                            oi, ot = self._other_gate(row, ni, side)
                            od = self.dev[ot.dev]
                            if od.w >= d.w:                # cover the node up to the other gate
                                xs.append(self.slots[oi].x + od.l if side < 0 else self.slots[oi].x)
                            else:                          # taller: step Gat.d from the other poly
                                xs.append(self.slots[oi].x + od.l + R["Gat_d"] if side < 0
                                          else self.slots[oi].x - R["Gat_d"])
                    cb.rect("Activ.drawing", snap(xs[0]), y0, snap(xs[1]), y1)
                    self.gates.setdefault(i, {})[row] = d
                for k, (i, t) in enumerate(strip):
                    if isinstance(t, C):
                        hs = [self.dev[g[1].dev].w for g in (self._other_gate(row, i, -1),
                                                              self._other_gate(row, i, +1)) if g]
                        self._node(i, row, t, min(hs))

    def _node(self, i, row, t, w):
        cb = self.cb
        s = self.slots[i]
        y0, y1 = self.band(row, w)
        a, b, cc = R["Cnt_a"], R["Cnt_b"], R["Cnt_c"]
        fit = int(math.floor(round((y1 - y0 - 2 * cc - a) / (a + b), 6))) + 1
        nc = fit if t.ncont is None else t.ncont
        if nc < 1 or nc > fit:
            raise ValueError(f"{cb.name}: slot {i} {row}: {nc} contacts asked, {fit} fit")
        if t.at == "lo":
            ys = [snap(y0 + cc + k * (a + b)) for k in range(nc)]
        else:
            ys = [snap(y1 - cc - a - k * (a + b)) for k in range(nc)][::-1]
        conts = []
        for y in ys:
            cb.rect("Cont.drawing", s.x, y, s.x + a, y + a)
            conts.append((s.x, y, s.x + a, y + a))
        node = Node(row, t.net, s.x, s.x + a, y0, y1, conts)
        self.nodes[(i, row)] = node
        e = R["M1_c1"]
        lo, hi = conts[0][1] - e, conts[-1][3] + e
        if t.to is not None:
            lo, hi = min(lo, t.to), max(hi, t.to)
        cb.rect("Metal1.drawing", s.x, snap(lo), s.x + a, snap(hi))

    def finish(self):
        """Gate columns. Each row's gate is its device's length wide, at the slot's left edge,
        from endcap to endcap (Gat.c). A column whose NMOS and PMOS gates share a net joins them
        with a connector of the shorter length (a wider connector would lie over the Activ that
        a taller neighbour steps in beside the narrower gate, and make a device there). Every
        column runs on to the pads that poly_contact put on it: the connector of a joined
        column, the gate's own poly otherwise."""
        cb = self.cb
        c = R["Gat_c"]
        for i, g in sorted(self.gates.items()):
            s = self.slots[i]
            nd, pd = g.get("n"), g.get("p")
            parts = []                    # (net, length, y0, y1, reaches pads)
            joined = bool(nd and pd and nd.g == pd.g)
            for row, d in (("n", nd), ("p", pd)):
                if d:
                    y0, y1 = self.band(row, d.w)
                    parts.append((d.g, d.l, y0 - c, y1 + c, not joined))
            if joined:
                parts.append((nd.g, min(nd.l, pd.l), self.band("n", nd.w)[1] + c,
                              self.band("p", pd.w)[0] - c, True))
            for net, l, y0, y1, to_pads in parts:
                if to_pads:
                    for (pi, py, px, pnet) in self.pads:
                        if pi == i and pnet == net:
                            y0, y1 = min(y0, py), max(y1, py)
                cb.rect("GatPoly.drawing", s.x, snap(y0), s.x + l, snap(y1))

    def gate_net(self, i, row=None):
        g = self.gates.get(i) or {}
        ds = [g[r] for r in (row,) if r in g] if row else list(g.values())
        if not ds:
            raise ValueError(f"{self.cb.name}: slot {i} has no gate{' in ' + row if row else ''}")
        return ds[0].g

    def poly_contact(self, i, y, dx=0.0, row=None, mark=None, land="h"):
        """A poly pad with one contact on the gate column of slot i at height y (its centre),
        shifted dx from the column centre, with its Metal1 landing (M1.c1 endcaps left and right
        for land='h', above and below for land='v'). Returns the contact's box.
        Call between draw() and finish(): finish() runs the column to every pad."""
        net = self.gate_net(i, row)
        cb = self.cb
        a, d = R["Cnt_a"], R["Cnt_d"]
        xc = snap(self.xc(i) + dx)
        y = snap(y)
        h = a / 2 + d
        cb.rect("GatPoly.drawing", xc - h, y - h, xc + h, y + h)
        s = self.slots[i]
        if xc - h > s.x + s.w or xc + h < s.x:
            raise ValueError(f"{cb.name}: pad on slot {i} shifted off its column")
        box = (xc - a / 2, y - a / 2, xc + a / 2, y + a / 2)
        cb.rect("Cont.drawing", *box)
        e = R["M1_c1"]
        if land == "h":
            cb.rect("Metal1.drawing", box[0] - e, box[1], box[2] + e, box[3])
        else:
            cb.rect("Metal1.drawing", box[0], box[1] - e, box[2], box[3] + e)
        self.pads.append((i, y, xc, net))
        if mark:
            cb.mark(mark, "Cont.drawing", box)
        return box

    def extend_poly(self, i, y, row=None):
        """Run the gate column of slot i up or down to y (e.g. to a pad drawn later)."""
        self.pads.append((i, snap(y), self.xc(i), self.gate_net(i, row)))

    # -------------------------------------------------------------- Metal1
    def wire(self, pts, width=None):
        """A Metal1 path through points (x, y), drawn as rectangles of `width` (M1.a), each
        segment extended by half the width at both ends so corners close."""
        w = width or R["M1_a"]
        h = w / 2
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"{self.cb.name}: wire segment {(x0, y0)} -> {(x1, y1)} is not Manhattan")
            xa, xb = sorted((x0, x1))
            ya, yb = sorted((y0, y1))
            self.cb.rect("Metal1.drawing", snap(xa - h), snap(ya - h), snap(xb + h), snap(yb + h))

    def node(self, i, row):
        return self.nodes[(i, row)]
