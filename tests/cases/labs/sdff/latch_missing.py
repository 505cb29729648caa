"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The output latch missing: the feedback inverter INV6 (MNFB/MPFB) no longer hears Q_N (its
gate wire is cut at the mark QN_feedback_cut), so nothing holds Y while the clock is low."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell
from onslew.library.damage import cut_net

CELL = lab_cell(__file__)               # the lab's cell (labs/<lab>/lab.yaml)


def make(ref, out):
    return cut_net(ref, out, CELL, CELL, mark="QN_feedback_cut")


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
