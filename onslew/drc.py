"""The kit's DRC (run_drc.py, full rule set, --no_density); markers counted from the lyrdb."""
import sys
from pathlib import Path

from .kit import kit_path
from .runs import run, run_dir


class ToolError(RuntimeError):
    pass


def count_markers(lyrdb):
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    counts = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id()).name()
        counts[cat] = counts.get(cat, 0) + 1
    return counts


def drc(gds, top, name=None, threads=1):
    """Run the kit DRC on top in gds. Returns {rule: markers} (empty when clean).
    threads: the deck's thread count (--density_thr sets it for every deck; its default is every
    core). The maximal deck crashed (signal 11, in a tree insert) at 2 and at 8 threads on the
    routed block; at 1 thread it never did and took the same 22 s."""
    gds = Path(gds).resolve()
    d = run_dir("drc", name or top)
    script = kit_path("libs.tech/klayout/tech/drc/run_drc.py")
    rc, text = run([sys.executable, str(script), f"--path={gds}", f"--topcell={top}",
                    f"--run_dir={d}", "--no_density", f"--density_thr={threads}"], d, "drc.log")
    dbs = list(d.glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise ToolError(f"DRC of {top} left no report in {d} (exit {rc}); see {d / 'drc.log'}")
    counts = count_markers(dbs[0])
    if rc != 0 and not counts:
        raise ToolError(f"DRC of {top} exited {rc} with no markers; see {d / 'drc.log'}")
    if rc == 0 and counts:
        raise ToolError(f"DRC of {top} exited 0 but its report holds markers: {counts}")
    return counts
