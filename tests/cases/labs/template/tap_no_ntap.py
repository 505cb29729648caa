"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The tap cell's NWell tie removed (onslew.library.damage.tap_without_ntap): the PMOS of the array's cells are too far from any NWell tie. The reference set with one cell damaged in place (its top cell stays the set's)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell, read_lab
from onslew.library.damage import tap_without_ntap

CELL = lab_cell(__file__)               # the cell lab.yaml names for this fault
TOP = read_lab(Path(__file__).resolve().parent.name)["top"]


def make(ref, out):
    return tap_without_ntap(ref, out, TOP, CELL)


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
