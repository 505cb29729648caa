"""Where the cells are, and each cell's layout.py loaded.

    CELLS        the cells folder: cells/, or the folder ONSLEW_CELLS names (e.g. a few of the
                 cells, linked, for a quick run)
    folder(cell) CELLS / cell
    load(cell)   the CellBuilder that cells/<cell>/layout.py's build() returns
    load(cell, cdl=path)
                 the same layout drawn from another CDL of the cell (a copy with a device
                 resized, say): only for a cell whose layout.py draws from its hand CDL (its
                 build() takes `cdl`); any other cell is a NotDrawnFromCdl error
"""
import importlib.util
import inspect
import os
from pathlib import Path

from onslew import ROOT

CELLS = Path(os.environ.get("ONSLEW_CELLS") or ROOT / "cells")


def folder(cell):
    return CELLS / cell


class NoLayout(FileNotFoundError):
    pass


class NotDrawnFromCdl(ValueError):
    pass


def load(cell, cdl=None):
    """The CellBuilder that cells/<cell>/layout.py's build() returns; with cdl, build(cdl=cdl):
    the layout that the cell's generator draws from that CDL."""
    path = folder(cell) / "layout.py"
    if not path.exists():
        rel = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        raise NoLayout(f"build: {cell} has no layout.py (expected {rel})")
    spec = importlib.util.spec_from_file_location(f"cells.{cell}.layout", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if cdl is None:
        b = mod.build()
    elif "cdl" in inspect.signature(mod.build).parameters:
        if not Path(cdl).is_file():
            raise FileNotFoundError(f"build: no CDL {cdl}")
        b = mod.build(cdl=Path(cdl))
    else:
        raise NotDrawnFromCdl(f"build: {cell}'s layout.py does not draw from a CDL (its build() "
                              f"takes no `cdl`): no layout of {cell} can be drawn from {cdl}")
    if b.name != cell:
        raise ValueError(f"build: {path} builds a cell named {b.name}, not {cell}")
    return b
