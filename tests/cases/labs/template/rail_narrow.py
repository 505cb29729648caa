"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The VDD rail of the cell 10 nm narrower than the template (onslew.library.damage.rail_narrower). The reference set with one cell damaged in place (its top cell stays the set's)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell, read_lab
from onslew.library.damage import rail_narrower

CELL = lab_cell(__file__)               # the cell lab.yaml names for this fault
TOP = read_lab(Path(__file__).resolve().parent.name)["top"]


def make(ref, out):
    return rail_narrower(ref, out, TOP, CELL, rail="VDD", by=0.01)


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
