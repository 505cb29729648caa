"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. A layout of another cell: the library's other register with the same pins (for lab 1 the
SDFF with unconditional shutoff: S from an inverter, no NAND), renamed as the lab's cell. Same
pins, same outline height: only LVS tells."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.library.loader import load
from onslew.pipeline.lab import lab_cell

CELL = lab_cell(__file__)               # the lab's cell (labs/<lab>/lab.yaml)


def other():
    """The first other cell of the lab cell's kind with the same pins."""
    from onslew.library.cells import kind, of_kind
    from onslew.library.netlist import pins
    same = [c for c in of_kind(kind(CELL)) if c != CELL and pins(c) == pins(CELL)]
    if not same:
        raise ValueError(f"the library has no other {kind(CELL)} cell with the pins of {CELL}")
    return same[0]


def make(ref, out):
    b = load(other())
    b.cell.name = CELL
    b.library().write_gds(str(out))
    return out


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
