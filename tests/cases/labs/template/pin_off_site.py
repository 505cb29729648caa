"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The A pin bar of the cell 0.1 um off its site centre (onslew.library.damage.pin_off_site). The reference set with one cell damaged in place (its top cell stays the set's)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell, read_lab
from onslew.library.damage import pin_off_site

CELL = lab_cell(__file__)               # the cell lab.yaml names for this fault
TOP = read_lab(Path(__file__).resolve().parent.name)["top"]


def make(ref, out):
    return pin_off_site(ref, out, TOP, CELL, pin="A", by=0.1)


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
