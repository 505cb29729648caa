"""ons_sdff_u_1: the semidynamic flip-flop with unconditional shutoff (S = !CKD): ons_sdff_1's
layout (cells/ons_sdff_1/layout.py) with the shutoff NAND replaced by an inverter MN3/MP3.
Devices and sizes come from this cell's hand CDL (ons_sdff_u_1.cdl)."""
import importlib.util
from pathlib import Path

NAME = "ons_sdff_u_1"
CDL = Path(__file__).with_name(f"{NAME}.cdl")
_src = Path(__file__).parents[1] / "ons_sdff_1" / "layout.py"
_spec = importlib.util.spec_from_file_location("cells.ons_sdff_1.layout_for_u", _src)
_sdff = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_sdff)


def build():
    return _sdff.build(name=NAME, cdl=CDL, cond=False)
