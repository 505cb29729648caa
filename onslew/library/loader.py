"""Where the cells are, and each cell's layout.py loaded.

    CELLS        the cells folder: cells/, or the folder ONSLEW_CELLS names (e.g. a few of the
                 cells, linked, for a quick run)
    folder(cell) CELLS / cell
    load(cell)   the CellBuilder that cells/<cell>/layout.py's build() returns
"""
import importlib.util
import os
from pathlib import Path

from onslew import ROOT

CELLS = Path(os.environ.get("ONSLEW_CELLS") or ROOT / "cells")


def folder(cell):
    return CELLS / cell


class NoLayout(FileNotFoundError):
    pass


def load(cell):
    """The CellBuilder that cells/<cell>/layout.py's build() returns."""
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
