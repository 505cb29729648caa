"""The starter of lab 1: the frame of ons_sdff_1 and an empty middle.

The outline, the VDD and VSS rails, the NWell and the pSD band of the row template
(tech/TEMPLATE.md, onslew.layout.builder.frame_like), as wide as the reference, and the CLK, D
and Q_N pin bars where the reference has them (on site centres, as the template wants for the
router). Draw the devices and the wiring in the middle; keep the frame and the pins.

    python3 labs/sdff/starter/layout.py out.gds      (make writes build/labs/sdff/starter.gds)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))   # run alone: the repository
from onslew.library.loader import load  # noqa: E402
from onslew.layout.builder import frame_like  # noqa: E402

CELL = "ons_sdff_1"


def build():
    return frame_like(load(CELL))


if __name__ == "__main__":
    b = build()
    b.library().write_gds(sys.argv[1] if len(sys.argv) > 1 else f"{CELL}_starter.gds")
