"""Build every cell's GDS from its cells/<cell>/layout.py into build/gds/<cell>.gds."""
import importlib.util
import sys

from . import ROOT, BUILD

CELLS = ["ons_inv_1", "ons_tap", "ons_fill_1"]


def load(cell):
    path = ROOT / "cells" / cell / "layout.py"
    if not path.exists():
        raise SystemExit(f"build: no cell {cell} (expected {path})")
    spec = importlib.util.spec_from_file_location(f"cells.{cell}.layout", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.build()


def build(cells=CELLS, out=None):
    out = out or BUILD / "gds"
    out.mkdir(parents=True, exist_ok=True)
    built = {}
    for cell in cells:
        b = load(cell)
        p = out / f"{cell}.gds"
        b.library().write_gds(str(p))
        built[cell] = (b, p)
    return built


if __name__ == "__main__":
    for cell, (_, p) in build(sys.argv[1:] or CELLS).items():
        print(f"build {cell}: {p.relative_to(ROOT)}")
