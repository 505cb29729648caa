"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. A Metal1 bar beside the A pin bar, one grid step closer than M1.b (onslew.library.damage.m1_spacing_cut)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell
from onslew.library.damage import m1_spacing_cut

CELL = lab_cell(__file__)               # the cell lab.yaml names for this fault


def make(ref, out):
    return m1_spacing_cut(ref, out, CELL, CELL, pin="A")


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
