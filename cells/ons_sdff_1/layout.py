"""ons_sdff_1: the semidynamic flip-flop of Klass et al. 1999 (Fig. 3), conditional shutoff (S is
a NAND of CKD and X). Drawn by onslew.layout.sdff, the layout of the family, from this folder's
hand CDL (ons_sdff_1.cdl): devices and sizes come from it."""
from pathlib import Path

from onslew.layout.sdff import draw

NAME = "ons_sdff_1"
CDL = Path(__file__).with_name(f"{NAME}.cdl")


def build(name=NAME, cdl=CDL):
    """The cell; another name and CDL (a damaged copy, say) draw the same layout from that CDL."""
    return draw(name, cdl, cond=True)
