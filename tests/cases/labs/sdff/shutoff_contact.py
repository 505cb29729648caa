"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The shutoff node S has lost its only contact (the NAND's output to the stack's S gate)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell
from onslew.library.damage import remove_contact

CELL = lab_cell(__file__)               # the lab's cell (labs/<lab>/lab.yaml)


def make(ref, out):
    return remove_contact(ref, out, CELL, CELL, mark="S_contact")


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
