"""The kit's DRC (run_drc.py, full rule set, --no_density); markers counted from the lyrdb."""
import sys
from pathlib import Path

import klayout.db  # noqa: F401 - binds the geometry types the report values return
import klayout.rdb as rdb

from onslew.pdk.kit import kit_path, tools
from onslew.tools.runs import programs, run, run_dir, ToolError


def count_markers(lyrdb):
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    counts = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        counts[cat] = counts.get(cat, 0) + 1
    return counts


FLAT_MAX_BYTES = 2_000_000   # a GDS up to this size is checked in KLayout's flat mode (below)


def marker_boxes(lyrdb):
    """[(rule, (x0, y0, x1, y1) um)] of every marker of a report (the bounding box of its
    shapes)."""
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    out = []
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        box = None
        for v in item.each_value():
            g = (v.box() if v.is_box() else v.polygon() if v.is_polygon() else v.edge() if v.is_edge()
                 else v.edge_pair() if v.is_edge_pair() else v.path() if v.is_path() else None)
            b = g.bbox() if g is not None else None
            if b is not None:
                box = b if box is None else box + b
        if box is None:
            raise ToolError(f"{lyrdb}: a {cat} marker without a shape")
        out.append((cat, (box.left, box.bottom, box.right, box.top)))
    return out


def drc(gds, top, name=None, threads=1, mode=None, boxes=False):
    """Run the kit DRC on top in gds. Returns {rule: markers} (empty when clean).
    threads: the deck's thread count (--density_thr sets it for every deck; its default is every
    core). The maximal deck crashed (signal 11, in a tree insert) at 2 and at 8 threads on the
    routed block; at 1 thread it never did and took the same 22 s.
    mode: the deck's --run_mode, 'deep' (its default) or 'flat'; None: flat for a GDS of at most
    FLAT_MAX_BYTES (a cell between taps, the abutment array, the routed test block: 0.1 MB),
    deep for larger ones. The same rules run either way; flat took 12 s where deep took 19 s on
    a cell between taps, 11 s against 17 s on the routed block (clean both ways): the hierarchy
    bookkeeping costs more than it saves on so few shapes.
    boxes: return every marker as [(rule, box um)] (marker_boxes) instead of the counts."""
    tools(programs("drc"))            # the kit's script starts klayout: missing, NoKit names it
    gds = Path(gds).resolve()
    if mode is None:
        mode = "flat" if gds.stat().st_size <= FLAT_MAX_BYTES else "deep"
    if mode not in ("deep", "flat"):
        raise ValueError(f"DRC run mode {mode!r}: deep or flat")
    d = run_dir("drc", name or top)
    script = kit_path("libs.tech/klayout/tech/drc/run_drc.py")
    rc, text = run([sys.executable, str(script), f"--path={gds}", f"--topcell={top}",
                    f"--run_dir={d}", "--no_density", f"--density_thr={threads}",
                    f"--run_mode={mode}"], d, "drc.log")
    dbs = list(d.glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise ToolError(f"DRC of {top} left no report in {d} (exit {rc}); see {d / 'drc.log'}")
    counts = count_markers(dbs[0])
    if rc != 0 and not counts:
        raise ToolError(f"DRC of {top} exited {rc} with no markers; see {d / 'drc.log'}")
    if rc == 0 and counts:
        raise ToolError(f"DRC of {top} exited 0 but its report holds markers: {counts}")
    if boxes:
        found = marker_boxes(dbs[0])
        if len(found) != sum(counts.values()):
            raise ToolError(f"DRC of {top}: {len(found)} marker shapes for {counts}")
        return found
    return counts
