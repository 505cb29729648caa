"""Lab 1's grader: one test per criterion of labs/sdff/lab.yaml (onslew/pipeline/grade.py grades the
submission once; each test says its criterion's verdict).

    pytest labs/sdff --gds=my_sdff.gds          (or: make grade LAB=sdff GDS=my_sdff.gds)
"""
from pathlib import Path

import pytest

from onslew.pipeline.lab import read_lab

LAB = Path(__file__).parent.name
CRITERIA = [c["id"] for c in read_lab(LAB)["criteria"]]
# on the worker that grades the lab in tests/test_labs.py: the reference is graded once
pytestmark = pytest.mark.xdist_group(f"lab_{LAB}")


@pytest.mark.parametrize("criterion", CRITERIA)
def test_criterion(result, criterion):
    bad = [(r.cell, r.verdict(criterion)) for r in result if not r.verdict(criterion).ok]
    assert not bad, "; ".join(f"{cell}: {criterion} ({v.what}): {v.message}" for cell, v in bad)
