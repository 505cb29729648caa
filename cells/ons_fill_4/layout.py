"""ons_fill_4: 4 sites of rails, NWell and pSD, to keep the wells and implants continuous."""
from onslew.layout.builder import CellBuilder

SITES = 4


def build():
    c = CellBuilder("ons_fill_4", SITES)
    c.frame()
    return c
