"""Build every cell's GDS from its cells/<cell>/layout.py into build/gds/<cell>.gds."""
import sys

from onslew import BUILD
from onslew.library.cells import names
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


if __name__ == "__main__":
    built, errors = build_each(sys.argv[1:] or None)
    for cell, (_, p) in built.items():
        print(f"build {cell}: {p.relative_to(BUILD.parent) if BUILD.parent in p.parents else p}")
    for cell, e in errors.items():
        print(f"build {cell}: FAIL {e}")
    sys.exit(1 if errors else 0)
