"""Merge a routed DEF with the cells' GDS into one GDS, with KLayout's LEF/DEF reader.

The kit's sg13g2.lyt gives the reader options, its sg13g2.map the DEF layer -> GDS layer map
(pins on Metal*.pin 8/2.., labels on 8/25..). Cell views read from the LEF are replaced by
the cells' GDS.

    python3 flow/def2gds.py DEF TOP OUT.gds LEF [LEF ...] --gds CELL.gds [CELL.gds ...]
"""
import argparse
import os
import sys
from pathlib import Path


def merge(def_path, top, out, lefs, gds_files, kit=None):
    import klayout.db as db
    kit = Path(kit or Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")
    ktech = kit / "libs.tech" / "klayout" / "tech"
    tech = db.Technology()
    tech.load(str(ktech / "sg13g2.lyt"))
    opts = tech.load_layout_options
    cfg = opts.lefdef_config
    cfg.map_file = str(ktech / "sg13g2.map")
    cfg.lef_files = [str(Path(p).resolve()) for p in lefs]
    cfg.read_lef_with_def = False
    opts.lefdef_config = cfg

    ly = db.Layout()
    ly.read(str(def_path), opts)
    topc = ly.cell(top)
    if topc is None:
        raise SystemExit(f"def2gds: {def_path} has no design {top}")
    problems = []
    # The LEF views of the cells are replaced by their GDS: empty them, then read the GDS in.
    for c in ly.each_cell():
        if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in gds_files:
        ly.read(str(g))
    res = db.Layout()
    res.dbu = ly.dbu
    newtop = res.create_cell(top)
    newtop.copy_tree(topc)
    for c in res.each_cell():
        if c.is_empty() and c.cell_index() != newtop.cell_index():
            problems.append(f"cell {c.name} is empty (no GDS)")
        if c.cell_index() != newtop.cell_index() and c.parent_cells() == 0:
            problems.append(f"orphan cell {c.name}")
    res.write(str(out))
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("def_path")
    ap.add_argument("top")
    ap.add_argument("out")
    ap.add_argument("lefs", nargs="+")
    ap.add_argument("--gds", nargs="+", required=True)
    a = ap.parse_args(argv)
    problems = merge(a.def_path, a.top, a.out, a.lefs, a.gds)
    for p in problems:
        print(f"def2gds: {p}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
