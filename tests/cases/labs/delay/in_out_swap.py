"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The labels of the input A and the output X exchanged (onslew.library.damage.swap_labels)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell
from onslew.library.damage import swap_labels

CELL = lab_cell(__file__)               # the cell lab.yaml names for this fault


def make(ref, out):
    return swap_labels(ref, out, CELL, CELL, pins=["A", "X"])


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
