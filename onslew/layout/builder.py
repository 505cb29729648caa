"""gdstk drawing helpers on the kit's layers and the Onslew template."""
import math

import gdstk

from onslew.pdk.rules import grid, layer, R, snap
from onslew.pdk.template import T


def _on_grid(v):
    g = grid()
    return abs(v / g - round(v / g)) < 1e-6


class CellBuilder:
    """One standard cell: a gdstk.Cell plus the template frame and pin bookkeeping."""

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.w = snap(sites * T.W)
        self.cell = gdstk.Cell(name)
        self.pins = {}          # net -> list of (layer, (x0, y0, x1, y1))
        self.marks = {}         # name -> (layer name, (x0, y0, x1, y1)): places a damage test may hit

    # -- primitives ---------------------------------------------------------
    def rect(self, lname, x0, y0, x1, y1):
        for v in (x0, y0, x1, y1):
            if not _on_grid(v):
                raise ValueError(f"{self.name}: {lname} edge {v} is off the {grid()} um grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {lname} rectangle {(x0, y0, x1, y1)}")
        ly, dt = layer(lname)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=ly, datatype=dt))

    def pin(self, net, x0, y0, x1, y1, metal="Metal1"):
        """A pin shape: drawing + pin purpose + a label at its centre."""
        self.rect(f"{metal}.drawing", x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        ly, tt = layer(f"{metal}.text")
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=ly, texttype=tt))
        self.pins.setdefault(net, []).append((metal, (x0, y0, x1, y1)))

    def name_net(self, net, x, y):
        """Name an inner net for extraction: a label on Metal1 drawing (8/0) at (x, y), which
        must lie on the net's Metal1. Magic takes it as the net's name, so benches reach the net
        in an extracted netlist; the kit's LVS reads labels from the pin-text layer only, so the
        cell keeps its ports."""
        ly, dt = layer("Metal1.drawing")
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=ly, texttype=dt))

    def mark(self, name, lname, box):
        """Record a named place in the cell (e.g. 'S_contact' on Cont.drawing, 'X_cut' on
        Metal1.drawing) for onslew.library.damage: it is bookkeeping only, nothing is drawn."""
        if name in self.marks:
            raise ValueError(f"{self.name}: mark {name} recorded twice")
        self.marks[name] = (lname, tuple(snap(v) for v in box))

    def contacts(self, x0, x1, y0, y1):
        """As many Cont squares as fit in the box [x0,x1]x[y0,y1] at Cnt.b space, centred."""
        a, b = R["Cnt_a"], R["Cnt_b"]
        nx = int(math.floor(round((x1 - x0 - a) / (a + b), 6))) + 1
        ny = int(math.floor(round((y1 - y0 - a) / (a + b), 6))) + 1
        if nx < 1 or ny < 1:
            raise ValueError(f"{self.name}: no room for a contact in {(x0, y0, x1, y1)}")
        sx = _centre_start(x0, x1, nx, a, b)
        sy = _centre_start(y0, y1, ny, a, b)
        out = []
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * (a + b)), snap(sy + j * (a + b))
                self.rect("Cont.drawing", cx, cy, cx + a, cy + a)
                out.append((cx, cy, cx + a, cy + a))
        return out

    # -- the template -------------------------------------------------------
    def frame(self):
        """prBoundary, VSS/VDD rails, the NWell and the pSD band shared by every cell."""
        w, H, hr = self.w, T.H, T.rail_w / 2
        self.rect("prBoundary.boundary", 0, 0, w, H)
        self.pin("VSS", 0, -hr, w, hr)
        self.pin("VDD", 0, H - hr, w, H + hr)
        self.rect("NWell.drawing", -T.nw_ext, T.y_nw, w + T.nw_ext, T.nw_top)
        self.rect("pSD.drawing", -T.psd_ext, T.y_nw, w + T.psd_ext, T.psd_top)

    def tap_strip(self, y, kind):
        """A tap Activ strip centred on a rail line, from cell edge to cell edge, with one
        contact on each site centre, under the rail. kind: 'ptap' (in pSD) or 'ntap'.

        The strip reaches both edges so that taps abut into one strip; the contacts sit on site
        centres so that taps of neighbouring rows that share this rail, placed a site apart,
        put their contacts on the same squares instead of merging them into bars (CntB)."""
        h, a = T.tap_act_h, R["Cnt_a"]
        self.rect("Activ.drawing", 0, y - h, self.w, y + h)
        for k in range(self.sites):
            x = T.x_site(k)
            self.rect("Cont.drawing", x - a / 2, y - a / 2, x + a / 2, y + a / 2)
        if kind == "ptap":
            e = R["pSD_c1"]
            self.rect("pSD.drawing", -e, y - T.ptap_psd_h, self.w + e, y + T.ptap_psd_h)

    def library(self):
        lib = gdstk.Library("onslew", unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        return lib


def _centre_start(lo, hi, n, a, b):
    span = n * a + (n - 1) * b
    g = grid()
    return math.floor(round(((lo + hi) - span) / 2 / g, 6)) * g


def frame_like(ref):
    """A lab's starter: the frame of the row template (CellBuilder.frame) as wide as the cell
    `ref` (a CellBuilder), with ref's pin bars where ref has them (on site centres) and nothing
    else: the outline, rails, NWell and pSD band, pins, an empty middle."""
    cb = CellBuilder(ref.name, ref.sites)
    cb.frame()
    for net, shapes in sorted(ref.pins.items()):
        if net in ("VDD", "VSS"):
            continue                            # the frame draws the rails
        for metal, box in shapes:
            cb.pin(net, *box, metal=metal)
    return cb
