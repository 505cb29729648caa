"""Shared fixtures. Each pytest worker builds into its own folder (build/test/<worker>);
a missing or unknown kit fails every test with `nokit`."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
os.environ["ONSLEW_BUILD"] = str(ROOT / "build" / "test" / _worker)
os.environ["PDK"] = "ihp-sg13g2"
sys.path.insert(0, str(ROOT))

from onslew.kit import NoKit, kit_root  # noqa: E402


@pytest.fixture(scope="session", autouse=True)
def kit():
    try:
        return kit_root()
    except NoKit as e:
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(scope="session")
def cells(kit):
    """Every cell built from source: {cell: (CellBuilder, gds path)}."""
    from onslew.build import CELLS, build
    return build(CELLS)


@pytest.fixture(scope="session")
def taps_gds(cells):
    """'<cell>_taps' GDS files (cell between two ons_tap), by cell name."""
    from onslew import BUILD
    from onslew.arrays import between_taps
    out = {}
    for cell in cells:
        if cell == "ons_tap":
            continue
        lib, top = between_taps(cell, cells)
        p = BUILD / "gds" / f"{top}.gds"
        lib.write_gds(str(p))
        out[cell] = p
    return out


# The central cells and the routed block first; the rest after. Files not named keep their order.
FIRST = ["test_block.py", "test_drc.py", "test_lvs.py", "test_funcsim.py", "test_views_liberty.py"]


def pytest_collection_modifyitems(config, items):
    def rank(item):
        name = item.path.name
        return FIRST.index(name) if name in FIRST else len(FIRST)
    items.sort(key=rank)   # stable: order within a file is kept


_stage_time = {}


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _stage_time[stage] = _stage_time.get(stage, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    if not _stage_time:
        return
    terminalreporter.write_sep("=", "time per stage (test file, summed over its tests)")
    for stage, t in sorted(_stage_time.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{t:8.1f} s  {stage}")
