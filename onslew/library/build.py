"""Build every cell's GDS from its cells/<cell>/layout.py into build/gds/<cell>.gds.

    build(cells, out)          {cell: (CellBuilder, gds)}, the first failure raised
    build_each(cells, out)     the same, every cell tried: (built, {cell: exception})
    drawn_from(cell, cdl, out) {cell: ..., tap: ...}: the cell's layout drawn by its generator
                               from another CDL (onslew.library.loader.load), with the tap
"""
import sys
from pathlib import Path

from onslew import BUILD
from onslew.library.cells import names, tap
from onslew.library.loader import load


def build(cells=None, out=None):
    """{cell: (CellBuilder, gds path)} for the cells (default: the whole library). The first
    cell that cannot be built raises."""
    built, errors = build_each(cells, out)
    if errors:
        raise next(iter(errors.values()))
    return built


def build_each(cells=None, out=None):
    """Like build(), but every cell is tried: returns (built, {cell: exception})."""
    out = out or BUILD / "gds"
    out.mkdir(parents=True, exist_ok=True)
    built, errors = {}, {}
    for cell in (names() if cells is None else cells):
        try:
            b = load(cell)
        except Exception as e:      # noqa: BLE001 - reported per cell
            errors[cell] = e
            continue
        p = out / f"{cell}.gds"
        b.library().write_gds(str(p))
        built[cell] = (b, p)
    return built, errors


def drawn_from(cell, cdl, out):
    """{cell: (CellBuilder, gds), tap: (CellBuilder, gds)}: `cell` as its generator draws it
    from `cdl` (a copy of its hand CDL; a cell whose layout.py does not draw from a CDL is
    onslew.library.loader.NotDrawnFromCdl), and the library's tap, both written into `out`
    (a folder of the caller's, never build/gds: the library's own GDS stays as it is)."""
    out = Path(out)
    if out.resolve() == (BUILD / "gds").resolve():
        raise ValueError(f"drawn_from writes into a folder of its own, not {out}")
    built = build([tap()], out)
    b = load(cell, cdl=cdl)
    p = out / f"{cell}.gds"
    b.library().write_gds(str(p))
    built[cell] = (b, p)
    return built


if __name__ == "__main__":
    built, errors = build_each(sys.argv[1:] or None)
    for cell, (_, p) in built.items():
        print(f"build {cell}: {p.relative_to(BUILD.parent) if BUILD.parent in p.parents else p}")
    for cell, e in errors.items():
        print(f"build {cell}: FAIL {e}")
    sys.exit(1 if errors else 0)
