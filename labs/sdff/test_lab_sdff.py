"""Lab 1's grader: one test per criterion of labs/sdff/lab.yaml (onslew/pipeline/grade.py grades the
submission once; each test says its criterion's verdict).

    pytest labs/sdff --gds=my_sdff.gds          (or: make grade LAB=sdff GDS=my_sdff.gds)
"""
from pathlib import Path

import pytest

LAB = Path(__file__).parent.name     # labs/conftest.py: one test per criterion of its lab.yaml
# on the worker that grades the lab in tests/test_labs.py: the reference is graded once there
pytestmark = pytest.mark.xdist_group(f"lab_{LAB}")


def test_criterion(failures):
    assert not failures, "; ".join(failures)
