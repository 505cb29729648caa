"""Lab 2's grader: one test per criterion of labs/delay/lab.yaml (onslew/pipeline/grade.py grades the
submission once; each test says its criterion's verdict).

    pytest labs/delay --gds=my_dly4_1.gds      (or: make grade LAB=delay GDS=my_dly4_1.gds)
"""
from pathlib import Path

import pytest

LAB = Path(__file__).parent.name     # labs/conftest.py: one test per criterion of its lab.yaml
# on the worker that grades the lab in tests/test_labs.py: the reference is graded once there
pytestmark = pytest.mark.xdist_group(f"lab_{LAB}")


def test_criterion(failures):
    assert not failures, "; ".join(failures)
