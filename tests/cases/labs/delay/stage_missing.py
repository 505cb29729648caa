"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. Stage 2 bypassed: a Metal1 bridge from its input to stage 3's input (the mark `bypass` of the layout, onslew.library.damage.bridge): a stage missing."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell
from onslew.library.damage import bridge

CELL = lab_cell(__file__)               # the cell lab.yaml names for this fault


def make(ref, out):
    return bridge(ref, out, CELL, CELL, mark="bypass")


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
