"""The starter of lab 2: the frame of a delay cell and an empty middle.

The outline, the VDD and VSS rails, the NWell and the pSD band of the row template
(tech/TEMPLATE.md, onslew.layout.builder.frame_like), as wide as the reference, and the A
and X pin bars where the reference has them (on site centres, as the template wants for the
router). Draw the four stages in the middle; keep the frame and the pins.

    python3 labs/delay/starter/layout.py CELL out.gds    (make writes build/labs/delay/starter_<cell>.gds)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))   # run alone: the repository
from onslew.library.loader import load  # noqa: E402
from onslew.layout.builder import frame_like  # noqa: E402


def build(cell):
    return frame_like(load(cell))


if __name__ == "__main__":
    b = build(sys.argv[1])
    b.library().write_gds(sys.argv[2] if len(sys.argv) > 2 else f"{sys.argv[1]}_starter.gds")
