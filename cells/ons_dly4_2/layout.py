"""ons_dly4_2: tapless delay cell X = A, four inverters, the two inner ones long-L, twice the
output drive of ons_dly4_1 (two output fingers), 11 sites.

Drawn by onslew.layout.delaychain, the layout of every four-inverter delay cell, from this folder's
hand CDL.
"""
from pathlib import Path

from onslew.layout.delaychain import draw

NAME = "ons_dly4_2"


def build():
    return draw(NAME, Path(__file__).with_name(f"{NAME}.cdl"), marks=False)
