"""No-kit-copy check: KLayout XOR of our cells against every cell of the kit's GDS libraries.

Two cells are "equal" when, after flattening and moving each to the origin of the bounding
box of the compared layers, the XOR of every compared layer is empty -- as drawn, mirrored in
x, mirrored in y, or both (rotated 180). Normalising to the bounding box of the compared
layers (rather than to the prBoundary) also catches a copy whose boundary was moved or
dropped: if two cells are equal up to a translation, their boxes are too.

Modes (layer sets):
  full     Activ, GatPoly and Metal1: a near-verbatim copy of a kit cell.
  devices  Activ and GatPoly only: the kit's transistors re-used under new wiring/rails.

A cheap prefilter (box size and per-layer area, both invariant under translation and the
mirrors) picks the candidates; only those are flattened and XORed. It never rejects a pair
that the XOR would call equal. `python3 -m onslew.tools.xor [gds ...]` checks build/gds/*.gds.
"""
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from onslew import BUILD
from onslew.pdk.kit import KIT_GDS as STDCELL, kit_path
from onslew.pdk.rules import layer

MODES = {
    "full": ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing"),
    "devices": ("Activ.drawing", "GatPoly.drawing"),
}
DBU = 0.001     # common database unit (um) for every comparison


def _db():
    return db


def kit_gds_files():
    """The kit's standard-cell GDS first, then every other libs.ref/*/gds/*.gds (IO, pr, SRAM)."""
    first = kit_path(STDCELL)
    rest = sorted(p for p in kit_path("libs.ref").glob("*/gds/*.gds") if p != first)
    return [first] + rest


@dataclass
class Print:
    """One cell's compared layers, flattened, merged, in DBU, moved to its box origin."""
    source: str
    cell: str
    regions: tuple      # one klayout.db.Region per layer
    size: tuple         # (w, h) of the box of all compared layers, DBU
    areas: tuple        # merged area per layer, DBU^2


def _normalise(regions):
    db = _db()
    box = db.Box()
    for r in regions:
        box += r.bbox()
    t = db.Trans(-box.left, -box.bottom)
    return tuple(r.transformed(t) for r in regions), (box.width(), box.height())


def _layers(ly, names):
    out = []
    for n in names:
        ln, dt = layer(n)
        out.append(ly.find_layer(ln, dt))       # None when the layout lacks it
    return out


def _rough(ly, cell, lis):
    """(box size in DBU, nonempty) from the hierarchy, without flattening."""
    db = _db()
    box = db.Box()
    for li in lis:
        if li is not None:
            box += cell.bbox_per_layer(li)
    if box.empty():
        return None
    mag = ly.dbu / DBU
    return (round(box.width() * mag), round(box.height() * mag))


def _print(ly, cell, lis, source):
    db = _db()
    mag = ly.dbu / DBU
    regions = []
    for li in lis:
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if abs(mag - 1) > 1e-12:
            r = r.transformed(db.ICplxTrans(mag))
        regions.append(r.merged())
    if all(r.is_empty() for r in regions):
        return None
    regs, size = _normalise(regions)
    return Print(source, cell.name, regs, size, tuple(r.area() for r in regs))


def prints(gds, mode="full", cells=None, sizes=None):
    """Prints of the cells in gds (all, or the named ones). sizes: keep only cells whose
    rough box size (either orientation is not needed: mirrors keep w and h) is in sizes."""
    db = _db()
    ly = db.Layout()
    ly.read(str(gds))
    lis = _layers(ly, MODES[mode])
    out = []
    for cell in ly.each_cell():
        if cells is not None and cell.name not in cells:
            continue
        if sizes is not None and _rough(ly, cell, lis) not in sizes:
            continue
        p = _print(ly, cell, lis, str(gds))
        if p is not None:
            out.append(p)
    return out


def _flips():
    db = _db()
    return {"as drawn": db.Trans(db.Trans.R0), "mirrored in x": db.Trans(db.Trans.M0),
            "mirrored in y": db.Trans(db.Trans.M90), "rotated 180": db.Trans(db.Trans.R180)}


def equal(a, b, prefilter=True):
    """How b equals a (e.g. 'mirrored in x'), or None. Empty XOR on every layer."""
    if prefilter and (a.size != b.size or a.areas != b.areas):
        return None
    for how, t in _flips().items():
        regs, _ = _normalise([r.transformed(t) for r in b.regions])
        if all((ra ^ rb).is_empty() for ra, rb in zip(a.regions, regs)):
            return how
    return None


def find_copies(ours, mode="full", kit_files=None):
    """ours: GDS files of our cells (every cell in them is checked). Returns
    ([(our cell, kit file name, kit cell, how)], {'ours': n, 'kit_cells': n, 'candidates': n, 'seconds': s})."""
    t0 = time.time()
    mine = []
    for g in ours:
        mine += prints(g, mode)
    sizes = {p.size for p in mine}
    found, n_cand, n_kit = [], 0, 0
    db = _db()
    for f in kit_files or kit_gds_files():
        ly = db.Layout()
        ly.read(str(f))
        lis = _layers(ly, MODES[mode])
        for cell in ly.each_cell():
            n_kit += 1
            if _rough(ly, cell, lis) not in sizes:
                continue
            k = _print(ly, cell, lis, str(f))
            if k is None:
                continue
            for m in mine:
                if m.size == k.size and m.areas == k.areas:
                    n_cand += 1
                    how = equal(m, k)
                    if how:
                        found.append((m.cell, Path(f).name, k.cell, how))
    stats = {"ours": len(mine), "kit_cells": n_kit, "candidates": n_cand,
             "seconds": round(time.time() - t0, 2)}
    return found, stats


def main(argv):
    files = [Path(a) for a in argv] or sorted((BUILD / "gds").glob("*.gds"))
    if not files:
        raise SystemExit("xor: no GDS given and none in build/gds (run python3 -m onslew.library.build)")
    bad = 0
    for mode in MODES:
        found, st = find_copies(files, mode)
        print(f"xor {mode}: {st['ours']} cells of ours vs {st['kit_cells']} kit cells, "
              f"{st['candidates']} XORed, {st['seconds']} s")
        for m, f, k, how in found:
            print(f"  COPY: {m} equals {f}:{k} ({how})")
        bad += len(found)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
