"""The reference of lab 2: the library's own delay cells, as cells/<cell>/layout.py draws them
(onslew.layout.delaychain; signed off with the library: kit DRC and LVS clean, characterised,
lib/REPORT.md)."""
from onslew.library.loader import load


def build(cell):
    return load(cell)
