"""ons_fill_1: one site of rails, NWell and pSD, to keep the wells and implants continuous."""
from onslew.layout.builder import CellBuilder


def build():
    c = CellBuilder("ons_fill_1", 1)
    c.frame()
    return c
