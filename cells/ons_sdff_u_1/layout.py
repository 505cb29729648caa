"""ons_sdff_u_1: the semidynamic flip-flop with unconditional shutoff (S = !CKD): ons_sdff_1's
layout (onslew.layout.sdff) with the shutoff NAND replaced by an inverter MN3/MP3. Devices and
sizes come from this cell's hand CDL (ons_sdff_u_1.cdl)."""
from pathlib import Path

from onslew.layout.sdff import draw

NAME = "ons_sdff_u_1"
CDL = Path(__file__).with_name(f"{NAME}.cdl")


def build(name=NAME, cdl=CDL):
    """The cell; another name and CDL (a damaged copy, say) draw the same layout from that CDL."""
    return draw(name, cdl, cond=False)
