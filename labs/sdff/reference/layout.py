"""The reference of lab 1: the library's own ons_sdff_1, as cells/ons_sdff_1/layout.py draws it
(signed off with the library: kit DRC and LVS clean, characterised, lib/REPORT.md)."""
from onslew.library.loader import load

CELL = "ons_sdff_1"


def build():
    return load(CELL)
