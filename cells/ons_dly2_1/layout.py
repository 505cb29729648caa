"""ons_dly2_1: tapless delay cell X = A, four inverters, the two inner ones long-L, 8 sites.

Drawn by onslew.layout.delaychain, the layout of every four-inverter delay cell, from this folder's
hand CDL.
"""
from pathlib import Path

from onslew.layout.delaychain import draw

NAME = "ons_dly2_1"


def build():
    return draw(NAME, Path(__file__).with_name(f"{NAME}.cdl"), marks=False)
