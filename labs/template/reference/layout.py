"""The reference of lab 3: the library's own row cells, as cells/<cell>/layout.py draws them
(signed off with the library: kit DRC and LVS clean, characterised, lib/REPORT.md; the routed
block uses them)."""
from onslew.library.loader import load


def build(cell):
    return load(cell)
