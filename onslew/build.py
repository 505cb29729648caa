"""Build every cell's GDS from its cells/<cell>/layout.py into build/gds/<cell>.gds."""
import importlib.util
import sys

from . import ROOT, BUILD


class NoLayout(FileNotFoundError):
    pass


def load(cell):
    """The CellBuilder that cells/<cell>/layout.py's build() returns."""
    from .cells import folder
    path = folder(cell) / "layout.py"
    if not path.exists():
        rel = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        raise NoLayout(f"build: {cell} has no layout.py (expected {rel})")
    spec = importlib.util.spec_from_file_location(f"cells.{cell}.layout", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    b = mod.build()
    if b.name != cell:
        raise ValueError(f"build: {path} builds a cell named {b.name}, not {cell}")
    return b


def build(cells=None, out=None):
    """{cell: (CellBuilder, gds path)} for the cells (default: the whole library). The first
    cell that cannot be built raises."""
    built, errors = build_each(cells, out)
    if errors:
        raise next(iter(errors.values()))
    return built


def build_each(cells=None, out=None):
    """Like build(), but every cell is tried: returns (built, {cell: exception})."""
    from .cells import names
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
