"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The CLK and D pin labels swapped: the pin called CLK drives what the reference's D drives."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell
from onslew.library.damage import swap_labels

CELL = lab_cell(__file__)               # the lab's cell (labs/<lab>/lab.yaml)


def make(ref, out):
    return swap_labels(ref, out, CELL, CELL, pins=["CLK", "D"])


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
