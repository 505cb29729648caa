"""ons_fill_2: 2 sites of rails, NWell and pSD, to keep the wells and implants continuous."""
from onslew.layout.builder import CellBuilder

SITES = 2


def build():
    c = CellBuilder("ons_fill_2", SITES)
    c.frame()
    return c
