"""A deliberate test fault, planted in a copy of a lab reference for the grader's tests. The keeper as strong as the precharge device: the reference rebuilt (the cell's own layout.py,
which takes devices and sizes from the hand CDL) from a copy of the hand CDL in which the
keeper's NMOS MNK4 takes the W and L of the precharge PMOS MPPRE (onslew.library.damage.cdl_like)."""
import importlib.util
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[4]))   # run alone: the repository

from onslew.pipeline.lab import lab_cell
from onslew.library.loader import folder
from onslew.library.damage import cdl_like

CELL = lab_cell(__file__)               # the lab's cell (labs/<lab>/lab.yaml)


def make(ref, out):
    out = Path(out)
    cdl = cdl_like(folder(CELL) / f"{CELL}.cdl", out.with_suffix(".cdl"), CELL, device="MNK4", like="MPPRE")
    spec = importlib.util.spec_from_file_location("sdff_layout", folder(CELL) / "layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    mod.build(CELL, cdl).library().write_gds(str(out))
    return out


if __name__ == "__main__":
    make(sys.argv[1], sys.argv[2])
