"""Planted faults: damaged copies of a cell's layout, of its hand CDL or of a committed view
(lib/onslew.lef, the typ Liberty), for proving that each step catches what it owns. Each cell
lists its faults in cells/<cell>/cell.yaml (`damage:`): `what` is a function here, the other keys
its arguments (but `brief`, the id of the brief's fault the entry builds), `caught_by` the steps
that must fail.

Layout faults edit the cell `cell` inside any GDS (its own, or a row that places it between
taps; top is the file's top cell) and write a copy:
    m1_spacing_cut(pin)        a Metal1 bar beside the pin's bar, one grid step under M1.b
    remove_poly_contact(pin)   the poly contact(s) under that pin's Metal1 bar removed
    swap_labels(pins)          the labels of the two pins exchanged
    remove_contact(mark)       the Cont shape(s) inside the mark's box removed
    cut_net(mark)              the mark's box cut out of the mark's layer (a gap)
    rail_gap(rail, wide)       a gap across the VDD or VSS rail (drawing and pin shapes): one
                               grid step under M1.b, or exactly M1.b with wide (DRC-clean)
    gate_at_min_length(mark)   the channel in the mark's box redrawn at the minimum length
    bridge(mark)               the mark's box filled on the mark's layer (joins what it touches)
    rail_narrower(rail, by)    the VDD or VSS rail `by` um narrower on its inner edge
    nwell_moved(by)            the NWell `by` um lower than the template
    pin_off_site(pin, by)      the pin's bar and label `by` um right, off its site centre
    tap_without_ntap()         a tap's NWell tie (Activ in the NWell, its contacts) removed
    redrawn_resized(device, param, um)
                               the cell redrawn by its generator from a copy of its hand CDL
                               with `param` (w or l) of `device` at `um` (a cell whose layout.py
                               draws from its CDL: onslew.library.loader.load)
A mark is a named box the cell's layout.py records with CellBuilder.mark(name, layer, box), in
the cell's coordinates.
CDL faults write a copy of the hand CDL:
    cdl_like(device, like)     `device` takes the W and L of `like`
    cdl_past_tolerance(device, param, side)
                               `param` (w or l) of `device` the first grid step past the kit LVS's
                               tolerance, above (side 1) or below (-1); its twin inside_tolerance
                               (every device's W and L 0.9 of the tolerance off) must match
    cdl_ports_swapped(ports)   the two ports exchanged on the .SUBCKT line (devices unchanged)
View faults write a copy of a committed view, lib/onslew.lef or the Liberty of a corner
(onslew.views.libwriter.lib_path; the test damages the Liberty of each corner of the entry's
fails_at, onslew.library.cells.damage), the cell's part of it damaged:
    lef_pin_moved(pin)         (lef) the first RECT of PIN `pin` of MACRO `cell` moved right by
                               one site width (onslew.pdk.template.T.W): off its Metal1 pin shape
    liberty_delay_halved(table)  (liberty) every entry of the cell's first `table` group (e.g.
                               cell_fall) halved
    liberty_delay_scaled(table, factor)  (liberty) the same entries times `factor` (2: doubled)

    apply(cell, entry, src, out, top=None)   one entry of onslew.library.cells.damage(cell); src is a GDS
                                             (layout), the hand CDL (cdl) or the committed view
                                             file (lef, liberty)
"""
import re
from pathlib import Path

import gdstk

from onslew.library.loader import load
from onslew.library.netlist import cdl_path, size_um, subckt_body
from onslew.pdk import lvstol
from onslew.pdk.rules import grid, layer, R, snap
from onslew.pdk.template import T

FAULTS = {}          # name -> (function, 'layout' | 'cdl' | 'lef' | 'liberty')
# the steps that read what a fault damages (a CDL fault is invisible to DRC, and the checker
# reads the hand CDL in cells/, not a copy; a damaged view is read by its independent check
# only: pins, tests/lefcheck.py's LEF against the GDS; arc, tests/arcbench.py's re-simulation
# against the Liberty)
STEPS_FOR = {"layout": ("drc", "lvs", "sim", "check", "lef", "delay"), "cdl": ("lvs", "sim"),
             "lef": ("pins",), "liberty": ("arc",)}
# positional arguments before the cell.yaml arguments: (gds, out, top, cell) for a layout
# fault, (file, out, cell) for the others
LEADING = {"layout": 4, "cdl": 3, "lef": 3, "liberty": 3}


def _fault(target):
    def register(fn):
        FAULTS[fn.__name__] = (fn, target)
        return fn
    return register


layout_fault, cdl_fault = _fault("layout"), _fault("cdl")
lef_fault, liberty_fault = _fault("lef"), _fault("liberty")


def apply(cell, entry, src, out, top=None):
    """Write the damaged copy of src that `entry` (an item of onslew.library.cells.damage(cell))
    describes to out: src is a GDS for a layout fault (top its top cell, the cell itself when
    not given), the hand CDL for a CDL fault, the committed view file (lib/onslew.lef, the
    Liberty) for a lef or liberty fault. Returns out."""
    fn, target = FAULTS[entry["what"]]
    if target == "layout":
        return fn(src, out, top or cell, cell, **entry["args"])
    if top is not None:
        raise ValueError(f"{entry['what']} damages a {target} file, which has no top cell (got top={top})")
    return fn(src, out, cell, **entry["args"])


# -- helpers ---------------------------------------------------------------------------------

def _copy(gds, out, top, cell, edit):
    lib = gdstk.read_gds(str(gds))
    by_name = {c.name: c for c in lib.cells}
    if top not in by_name:
        raise ValueError(f"{gds} has no top cell {top}")
    if cell not in by_name:
        raise ValueError(f"{gds} has no cell {cell}")
    edit(by_name[cell])
    lib.write_gds(str(out))
    return out


def _on(c, lname):
    ly = layer(lname)
    return [p for p in c.polygons if (p.layer, p.datatype) == ly]


def _pin_bars(c, pin):
    """The Metal1 pin shapes of `pin` (those holding one of its labels)."""
    labels = [lb for lb in c.labels if lb.text == pin and (lb.layer, lb.texttype) == layer("Metal1.text")]
    bars = [p for p in _on(c, "Metal1.pin") if any(p.contain(lb.origin) for lb in labels)]
    if not bars:
        raise ValueError(f"{c.name} has no Metal1 pin shape under a label {pin}")
    return bars


def _width(c):
    bnd = _on(c, "prBoundary.boundary")
    if not bnd:
        raise ValueError(f"{c.name} has no prBoundary")
    (x0, _), (x1, _) = bnd[0].bounding_box()
    return x0, x1


def _marks(cell):
    return load(cell).marks


def _mark(cell, mark):
    marks = _marks(cell)
    if mark not in marks:
        raise ValueError(f"{cell}: its layout.py records no mark {mark} "
                         f"(marks: {', '.join(sorted(marks)) or 'none'}; CellBuilder.mark)")
    return marks[mark]


def _inside(poly, box, eps=1e-6):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return x0 >= box[0] - eps and y0 >= box[1] - eps and x1 <= box[2] + eps and y1 <= box[3] + eps


def _overlaps(poly, box):
    return bool(gdstk.boolean(poly, gdstk.rectangle(box[:2], box[2:]), "and"))


def _cut(c, lname, box):
    """Cut box out of every shape of layer lname of cell c it overlaps; returns how many."""
    hit = [p for p in _on(c, lname) if _overlaps(p, box)]
    ly = layer(lname)
    hole = gdstk.rectangle(box[:2], box[2:])
    for p in hit:
        c.remove(p)
        c.add(*gdstk.boolean(p, hole, "not", layer=ly[0], datatype=ly[1]))
    return len(hit)


# -- layout faults -----------------------------------------------------------------------------

@layout_fault
def m1_spacing_cut(gds, out, top, cell, pin):
    """A Metal1 bar beside the pin bar `pin`, one grid step closer than M1.b allows: on its left
    when that stays inside the cell, else on its right."""
    def edit(c):
        (x0, y0), (x1, y1) = _pin_bars(c, pin)[0].bounding_box()
        gap, w = R["M1_b"] - grid(), R["M1_a"]
        left, right = _width(c)
        if x0 - gap - w >= left - 1e-9:
            a, b = x0 - gap - w, x0 - gap
        elif x1 + gap + w <= right + 1e-9:
            a, b = x1 + gap, x1 + gap + w
        else:
            raise ValueError(f"{c.name}: no room beside the {pin} bar for a spacing cut")
        m1 = layer("Metal1.drawing")
        c.add(gdstk.rectangle((snap(a), snap(y0)), (snap(b), snap(y1)), layer=m1[0], datatype=m1[1]))
    return _copy(gds, out, top, cell, edit)


@layout_fault
def remove_poly_contact(gds, out, top, cell, pin):
    """Remove the Cont shapes that lie on GatPoly, off Activ, under the Metal1 bar of `pin`:
    the gate(s) that pin drives lose their input. Other poly contacts stay."""
    def edit(c):
        bars = _pin_bars(c, pin)
        polys, acts = _on(c, "GatPoly.drawing"), _on(c, "Activ.drawing")
        doomed = [p for p in _on(c, "Cont.drawing")
                  if gdstk.boolean(p, polys, "and") and not gdstk.boolean(p, acts, "and")
                  and gdstk.boolean(p, bars, "and")]
        if not doomed:
            raise ValueError(f"{c.name} has no poly contact under the {pin} bar")
        for p in doomed:
            c.remove(p)
    return _copy(gds, out, top, cell, edit)


@layout_fault
def swap_labels(gds, out, top, cell, pins):
    """Exchange the labels of the two pins (text only; the shapes stay)."""
    if len(pins) != 2:
        raise ValueError(f"swap_labels wants two pins, got {pins}")
    a, b = pins

    def edit(c):
        seen = set()
        for lab in c.labels:
            if lab.text in (a, b):
                seen.add(lab.text)
                lab.text = b if lab.text == a else a
        if seen != {a, b}:
            raise ValueError(f"{c.name} lacks a label of {sorted({a, b} - seen)}")
    return _copy(gds, out, top, cell, edit)


@layout_fault
def remove_contact(gds, out, top, cell, mark):
    """Remove the Cont shape(s) that lie inside the box of `mark`."""
    _, box = _mark(cell, mark)

    def edit(c):
        doomed = [p for p in _on(c, "Cont.drawing") if _inside(p, box)]
        if not doomed:
            raise ValueError(f"{c.name}: no Cont inside mark {mark} {box}")
        for p in doomed:
            c.remove(p)
    return _copy(gds, out, top, cell, edit)


@layout_fault
def cut_net(gds, out, top, cell, mark):
    """Cut the box of `mark` out of the mark's layer: a gap in the wire that crosses it."""
    lname, box = _mark(cell, mark)

    def edit(c):
        if not _cut(c, lname, box):
            raise ValueError(f"{c.name}: nothing on {lname} under mark {mark} {box}")
    return _copy(gds, out, top, cell, edit)


@layout_fault
def rail_gap(gds, out, top, cell, rail, wide=False):
    """Cut a gap across the rail `rail` (VDD or VSS), in its Metal1 drawing and pin shapes, a
    quarter of the cell's width from its left edge (the rail's label, at its centre, stays on a
    pin shape). The gap is one grid step narrower than M1.b (the kit DRC's Metal1 spacing sees
    it) or, with wide, exactly M1.b: DRC-clean, so only a check that the rail runs the cell's
    full width (onslew.views.lef) catches it."""
    if rail not in ("VDD", "VSS"):
        raise ValueError(f"rail_gap cuts VDD or VSS, not {rail}")
    gap = R["M1_b"] if wide else R["M1_b"] - grid()

    def edit(c):
        (x0, y0), (x1, y1) = _pin_bars(c, rail)[0].bounding_box()
        left, right = _width(c)
        xm = snap(left + (right - left) / 4)
        a, b = snap(xm - gap / 2), snap(xm - gap / 2) + gap
        if a <= x0 or b >= x1:
            raise ValueError(f"{c.name}: the {rail} rail {x0:g}..{x1:g} has no room for a gap at {xm:g}")
        for lname in ("Metal1.drawing", "Metal1.pin"):
            _cut(c, lname, (a, y0 - 1, b, y1 + 1))
    return _copy(gds, out, top, cell, edit)


@layout_fault
def gate_at_min_length(gds, out, top, cell, mark):
    """Redraw one long-L device at the minimum length: the mark (on GatPoly.drawing) is the
    device's channel, the gate's full length across and its Activ's height; the poly inside it
    is removed and a strip of length Gat.a1 put back at its centre, the full height. The poly
    outside the box (end caps, the connection) stays, so the gate keeps its net."""
    lname, box = _mark(cell, mark)
    if lname != "GatPoly.drawing":
        raise ValueError(f"{cell}: mark {mark} is on {lname}, not GatPoly.drawing")
    lmin = R["Gat_a1"]
    if box[2] - box[0] <= lmin + 1e-9:
        raise ValueError(f"{cell}: mark {mark} is {box[2] - box[0]:g} um long, not longer than "
                         f"Gat.a1 {lmin:g}: no damage")

    def edit(c):
        if not _cut(c, lname, box):
            raise ValueError(f"{c.name}: no GatPoly under mark {mark} {box}")
        ly = layer(lname)
        xc = snap((box[0] + box[2]) / 2 - lmin / 2)
        c.add(gdstk.rectangle((xc, box[1]), (snap(xc + lmin), box[3]), layer=ly[0], datatype=ly[1]))
    return _copy(gds, out, top, cell, edit)


@layout_fault
def bridge(gds, out, top, cell, mark):
    """Fill the mark's box on the mark's layer: a bridge between the shapes it touches (e.g. a
    stage's input joined to a later node: the stage is bypassed)."""
    lname, box = _mark(cell, mark)

    def edit(c):
        g = grid()
        near = (box[0] - g, box[1] - g, box[2] + g, box[3] + g)      # touching counts
        if not [p for p in _on(c, lname) if _overlaps(p, near)]:
            raise ValueError(f"{c.name}: mark {mark} {box} touches nothing on {lname}: it bridges nothing")
        ly = layer(lname)
        c.add(gdstk.rectangle(box[:2], box[2:], layer=ly[0], datatype=ly[1]))
    return _copy(gds, out, top, cell, edit)


@layout_fault
def redrawn_resized(gds, out, top, cell, device, param, um):
    """The cell `cell` of the GDS replaced by the layout its generator draws from a copy of its
    hand CDL (written beside out, .cdl) in which `param` (w or l) of device `device` is `um`; the
    redrawn cell must keep the width, so that the row around it stays as it was."""
    lines = cdl_path(cell).read_text().splitlines()
    k = _device_line(lines, cdl_path(cell), cell, device)
    if _size(lines[k], param, cdl_path(cell)) == um:
        raise ValueError(f"{cell}: {device} {param} is {um} um already: no damage")
    lines[k], cdl = _set_size(lines[k], param, um), Path(out).with_suffix(".cdl")
    cdl.write_text("\n".join(lines) + "\n")
    src = next(c for c in load(cell, cdl=cdl).library().cells if c.name == cell)

    def edit(c):
        if _width(c) != _width(src):
            raise ValueError(f"{cell} redrawn with {device} {param}={um} um spans {_width(src)}, not "
                             f"{_width(c)}: it does not fit the row")
        c.remove(*c.polygons, *c.labels, *c.paths, *c.references)
        c.add(*[q.copy() for q in src.polygons], *[q.copy() for q in src.labels])
    return _copy(gds, out, top, cell, edit)


@layout_fault
def rail_narrower(gds, out, top, cell, rail, by):
    """The `rail` (VDD or VSS) `by` um narrower than the template, on its inner edge: its Metal1
    drawing and pin shapes (the ones that span the rail's box) redrawn."""
    if rail not in ("VDD", "VSS"):
        raise ValueError(f"rail_narrower narrows VDD or VSS, not {rail}")

    def edit(c):
        rb = _pin_bars(c, rail)[0].bounding_box()
        (x0, y0), (x1, y1) = rb
        ny0, ny1 = (y0, snap(y1 - by)) if rail == "VSS" else (snap(y0 + by), y1)
        hit = 0
        for lname in ("Metal1.drawing", "Metal1.pin"):
            for q in _on(c, lname):
                if q.bounding_box() == rb:
                    c.remove(q)
                    c.add(gdstk.rectangle((x0, ny0), (x1, ny1), layer=q.layer, datatype=q.datatype))
                    hit += 1
        if hit < 2:
            raise ValueError(f"{c.name}: no {rail} rail drawn as one box on Metal1 drawing and pin")
    return _copy(gds, out, top, cell, edit)


@layout_fault
def nwell_moved(gds, out, top, cell, by):
    """The NWell `by` um lower than the template puts it (its bottom edge off y_nw)."""
    def edit(c):
        nw = _on(c, "NWell.drawing")
        if not nw:
            raise ValueError(f"{c.name} has no NWell")
        for q in nw:
            q.translate(0, -by)
    return _copy(gds, out, top, cell, edit)


@layout_fault
def pin_off_site(gds, out, top, cell, pin, by):
    """The pin bar of `pin` (its Metal1 pin shape, the Metal1 drawing bar of the same box and its
    label) `by` um to the right: off the site centre the template puts it on."""
    def edit(c):
        bars = _pin_bars(c, pin)
        boxes = [b.bounding_box() for b in bars]
        moved = 0
        for q in _on(c, "Metal1.drawing") + bars:
            if q.bounding_box() in boxes:
                q.translate(by, 0)
                moved += 1
        for lb in c.labels:
            if lb.text == pin and (lb.layer, lb.texttype) == layer("Metal1.text"):
                lb.origin = (lb.origin[0] + by, lb.origin[1])
        if moved < 2:
            raise ValueError(f"{c.name}: the {pin} bar is not one box on Metal1 drawing and pin")
    return _copy(gds, out, top, cell, edit)


@layout_fault
def tap_without_ntap(gds, out, top, cell):
    """A tap cell's NWell tie removed: its Activ inside the NWell and the contacts on it."""
    def edit(c):
        nw = _on(c, "NWell.drawing")
        if not nw:
            raise ValueError(f"{c.name} has no NWell: not a tap")
        (_, ny0), (_, ny1) = nw[0].bounding_box()
        ties = [q for q in _on(c, "Activ.drawing") if ny0 <= q.bounding_box()[0][1] and q.bounding_box()[1][1] <= ny1]
        if not ties:
            raise ValueError(f"{c.name}: no Activ inside its NWell (no NWell tie)")
        for q in ties:
            box = q.bounding_box()
            c.remove(q)
            for k in _on(c, "Cont.drawing"):
                if _inside(k, (*box[0], *box[1])):
                    c.remove(k)
    return _copy(gds, out, top, cell, edit)


_WL = re.compile(r"(?i)(?<=\s)([wl])=(\S+)")


# -- CDL faults --------------------------------------------------------------------------------

@cdl_fault
def cdl_like(cdl, out, cell, device, like):
    """A copy of the CDL in which device line `device` of subcircuit `cell` takes the W and L
    of device line `like`."""
    lines = Path(cdl).read_text().splitlines()
    idx = {line.split()[0]: k for k, line in subckt_body(lines, cell)
           if line.split()[0] in (device, like)}
    for n in (device, like):
        if n not in idx:
            raise ValueError(f"{cdl}: subcircuit {cell} has no device line {n}")
    wl = {m.group(1).lower(): m.group(2) for m in _WL.finditer(lines[idx[like]])}
    if set(wl) != {"w", "l"}:
        raise ValueError(f"{cdl}: device {like} states no w= and l=")
    new = _WL.sub(lambda m: f"{m.group(1)}={wl[m.group(1).lower()]}", lines[idx[device]])
    if new == lines[idx[device]]:
        raise ValueError(f"{cdl}: {device} already has the W and L of {like}: no damage")
    lines[idx[device]] = new
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def _device_line(lines, cdl, cell, device):
    idx = [k for k, line in subckt_body(lines, cell) if line.split()[0] == device]
    if not idx:
        raise ValueError(f"{cdl}: subcircuit {cell} has no device line {device}")
    return idx[0]


def _set_size(line, param, um):
    """The device line with its `param`= (w or l) written as `um` micrometres, in nm."""
    new, n = re.subn(rf"(?i)(?<=\s){param}=\S+", f"{param}={um * 1000:.6f}n".replace(".000000n", ".00n"),
                     line)
    if n != 1:
        raise ValueError(f"a device line states {n} {param}= (want one): {line.strip()}")
    return new


def _size(line, param, cdl):
    m = re.search(rf"(?i)(?<=\s){param}=(\S+)", line)
    if not m:
        raise ValueError(f"{cdl}: no {param}= on {line.strip()}")
    return size_um(m.group(1))


@cdl_fault
def cdl_past_tolerance(cdl, out, cell, device, param, side):
    """A copy of the CDL in which `param` (w or l) of device line `device` of subcircuit `cell`
    lies the first grid step past the kit LVS's tolerance (onslew.pdk.lvstol.past_tolerance):
    above the hand value for side +1, below it for -1. Nothing else changes. (Its twin, a copy
    just inside the tolerance: inside_tolerance.)"""
    if param not in ("w", "l"):
        raise ValueError(f"param is w or l, got {param!r}")
    lines = Path(cdl).read_text().splitlines()
    k = _device_line(lines, cdl, cell, device)
    v = lvstol.past_tolerance(_size(lines[k], param, cdl), side)
    if v <= 0:
        raise ValueError(f"{cdl}: {device} {param} one grid step lower is {v} um: no device")
    lines[k] = _set_size(lines[k], param, v)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def inside_tolerance(cdl, out, cell, share=0.9, side=1):
    """The twin of cdl_past_tolerance: a copy of the CDL in which every device line of subcircuit
    `cell` has its W `share` of the kit LVS's tolerance above the hand value and its L that share
    below it (side 1; side -1: W below, L above; onslew.pdk.lvstol.inside_tolerance), written in
    nm. The kit's LVS must still match it at share 0.9, and no longer at 1.1."""
    lines = Path(cdl).read_text().splitlines()
    n = 0
    for k, line in subckt_body(lines, cell):
        if line.strip()[:1].upper() != "M":
            continue
        for param, sign in (("w", side), ("l", -side)):
            line = _set_size(line, param, lvstol.inside_tolerance(_size(line, param, cdl), sign, share=share))
        lines[k], n = line, n + 1
    if not n:
        raise ValueError(f"{cdl}: subcircuit {cell} has no device line")
    Path(out).write_text("\n".join(lines) + "\n")
    return out


@cdl_fault
def cdl_ports_swapped(cdl, out, cell, ports):
    """A copy of the CDL in which the two `ports` exchange places on the `.SUBCKT cell` line; the
    device lines and the *.PININFO line stay. A user who instantiates the cell by position (in
    the order of its Verilog model and LEF) connects each of the two nets to the other's pin."""
    if len(ports) != 2 or ports[0] == ports[1]:
        raise ValueError(f"ports names two different ports, got {ports!r}")
    lines = Path(cdl).read_text().splitlines()
    for k, line in enumerate(lines):
        t = line.split()
        if len(t) > 1 and t[0].upper() == ".SUBCKT" and t[1] == cell:
            missing = [q for q in ports if q not in t[2:]]
            if missing:
                raise ValueError(f"{cdl}: .SUBCKT {cell} has no port {missing[0]} (ports: {' '.join(t[2:])})")
            i, j = t.index(ports[0]), t.index(ports[1])
            t[i], t[j] = t[j], t[i]
            lines[k] = " ".join(t)
            Path(out).write_text("\n".join(lines) + "\n")
            return out
    raise ValueError(f"{cdl} has no .SUBCKT {cell}")


# -- view faults -------------------------------------------------------------------------------

@lef_fault
def lef_pin_moved(lef, out, cell, pin):
    """A copy of the LEF in which the first RECT of PIN `pin` of MACRO `cell` lies one site width
    (T.W) to the right: off the pin's Metal1 shape. The other lines are kept as they are."""
    lines = Path(lef).read_text().splitlines(keepends=True)
    macro = in_macro = in_pin = False
    pins = []
    for k, line in enumerate(lines):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            in_macro = t[1:2] == [cell]
            macro = macro or in_macro
        elif not in_macro:
            continue
        elif t[:2] == ["END", cell]:
            in_macro = False
        elif t[0] == "PIN" and len(t) > 1:
            in_pin = t[1] == pin
            pins.append(t[1])
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and t[0] == "RECT":
            try:
                x0, y0, x1, y1 = (float(v) for v in t[1:5])
            except ValueError:
                raise ValueError(f"{lef}: MACRO {cell} PIN {pin}: not a plain RECT: {line.strip()}") from None
            indent = line[:len(line) - len(line.lstrip())]
            lines[k] = f"{indent}RECT {x0 + T.W:.3f} {t[2]} {x1 + T.W:.3f} {t[4]} ;\n"
            Path(out).write_text("".join(lines))
            return out
    if not macro:
        raise ValueError(f"{lef}: no MACRO {cell}")
    if pin not in pins:
        raise ValueError(f"{lef}: MACRO {cell} has no PIN {pin} (pins: {', '.join(pins) or 'none'})")
    raise ValueError(f"{lef}: MACRO {cell} PIN {pin} has no RECT: nothing to move")


def _braces(text, start, path, what):
    """(i, j): the { and its matching } of the group whose header starts at start."""
    i = text.index("{", start)
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return i, k
    raise ValueError(f"{path}: {what} is not closed")


@liberty_fault
def liberty_delay_halved(lib, out, cell, table):
    """A copy of the Liberty in which every entry of the first `table` group (e.g. cell_fall) of
    cell `cell` is halved (index_1 and index_2 stay); the rest of the text is kept as it is."""
    return liberty_delay_scaled(lib, out, cell, table, 0.5)


@liberty_fault
def liberty_delay_scaled(lib, out, cell, table, factor):
    """liberty_delay_halved with every entry times `factor` (positive, not 1) instead of 0.5."""
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or factor <= 0 or factor == 1:
        raise ValueError(f"liberty_delay_scaled: factor must be a positive number other than 1, got {factor!r}")
    text = Path(lib).read_text()
    m = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', re.M).search(text)
    c0, c1 = _braces(text, m.start(), lib, f"cell ({cell})") if m else (0, 0)
    t = m and re.compile(rf"(?<![\w]){re.escape(table)}\s*\([^)]*\)\s*\{{").search(text, c0, c1)
    if not t:
        raise ValueError(f"{lib}: cell ({cell}) has no {table} group" if m else f"{lib}: no cell ({cell})")
    t0, t1 = _braces(text, t.start(), lib, f"{cell} {table}")
    if "{" in text[t0 + 1:t1]:
        raise ValueError(f"{lib}: {cell} {table} holds groups: not a table")
    v = re.compile(r"(?<![\w])values\s*\(").search(text, t0, t1)
    if not v:
        raise ValueError(f"{lib}: {cell} {table} has no values")
    v1 = text.index(")", v.end())
    rows = list(re.finditer(r'"([^"]*)"', text[v.end():v1]))
    if not rows:
        raise ValueError(f"{lib}: {cell} {table} has empty values")

    if all(float(x) == 0 for r in rows for x in r.group(1).replace(",", " ").split()):
        raise ValueError(f"{lib}: every entry of {cell} {table} is 0: scaling it is no damage")
    body = re.sub(r'"([^"]*)"', lambda r: '"' + ", ".join(
        f"{float(x) * factor:.6g}" for x in r.group(1).replace(",", " ").split()) + '"', text[v.end():v1])
    Path(out).write_text(text[:v.end()] + body + text[v1:])
    return out
