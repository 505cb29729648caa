"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. Stage 2's long NMOS drawn at the minimum length (the mark `long_gate`, onslew.library.damage.gate_at_min_length)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell
from onslew.library.damage import gate_at_min_length

CELL = lab_cell(__file__)               # the cell lab.yaml names for this fault


def make(ref, out):
    return gate_at_min_length(ref, out, CELL, CELL, mark="long_gate")


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
