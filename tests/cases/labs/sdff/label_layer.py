"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The Q_N pin label on the wrong layer: on Metal2.text instead of Metal1.text."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

import gdstk

from onslew.pipeline.lab import lab_cell
from onslew.pdk.rules import layer

CELL = lab_cell(__file__)               # the lab's cell (labs/<lab>/lab.yaml)


def make(ref, out):
    lib = gdstk.read_gds(str(ref))
    c = {x.name: x for x in lib.cells}[CELL]
    m1t, m2t = layer("Metal1.text"), layer("Metal2.text")
    moved = 0
    for lb in c.labels:
        if lb.text == "Q_N" and (lb.layer, lb.texttype) == m1t:
            lb.layer, lb.texttype = m2t
            moved += 1
    if not moved:
        raise ValueError(f"{ref}: no Q_N label on Metal1.text in {CELL}")
    lib.write_gds(str(out))
    return out


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
