"""Shared fixtures. Each pytest worker builds into its own folder (build/test/<worker>);
a missing or unknown kit fails every test with `nokit`, but those marked `kitfree`.

The library is onslew.library.cells.names(): tests parametrize over it (or over a kind of it), never
over typed cell names. A cell that cannot be built (e.g. its layout.py is not written yet)
fails the tests that need it, with the build's message, and no other test."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
# ONSLEW_TEST_BUILD: another folder for the workers' build folders (two runs at once)
os.environ["ONSLEW_BUILD"] = str(Path(os.environ.get("ONSLEW_TEST_BUILD") or ROOT / "build" / "test") / _worker)
# PDK unset is the kit; a PDK naming another is left as given: the kit fixture fails every test
os.environ.setdefault("PDK", "ihp-sg13g2")
sys.path.insert(0, str(ROOT))

from onslew.pdk.kit import NoKit, kit_root  # noqa: E402


@pytest.fixture(scope="session")
def kit_checked():
    """The kit's folder; a missing or unknown kit fails the test that asks, saying `nokit`."""
    try:
        return kit_root()
    except NoKit as e:
        pytest.fail(str(e), pytrace=False)


@pytest.fixture(autouse=True)
def kit(request):
    """The kit, for every test but those marked `kitfree` (they read only the repository: schemas,
    parsers, bisection logic, the import graph; tests/test_nokit.py runs them without a kit)."""
    if request.node.get_closest_marker("kitfree"):
        return None
    return request.getfixturevalue("kit_checked")


class NotBuilt(RuntimeError):
    pass


class Built(dict):
    """{cell: (CellBuilder, gds path)} of the cells that built; asking for one that did not
    raises its build error. all() is every cell of the library, or that error."""

    def __init__(self, built, errors):
        super().__init__(built)
        self.errors = errors

    def __missing__(self, cell):
        if cell in self.errors:
            raise NotBuilt(f"{cell} was not built: {self.errors[cell]}") from None
        raise KeyError(f"{cell} is not a cell of the library")

    def all(self):
        for cell in self.errors:
            self[cell]
        return self


@pytest.fixture(scope="session")
def cells(kit_checked):
    """Every cell of the library built from source (see Built)."""
    from onslew.library.build import build_each
    return Built(*build_each())


class Lazy(dict):
    """A per-cell dictionary filled on first use by make(cell)."""

    def __init__(self, make):
        super().__init__()
        self.make = make

    def __missing__(self, cell):
        self[cell] = self.make(cell)
        return self[cell]


@pytest.fixture(scope="session")
def taps_gds(cells):
    """'<cell>_taps' GDS files (the cell between two taps), by cell name."""
    from onslew import BUILD
    from onslew.layout.arrays import between_taps
    from onslew.library.cells import tap

    def make(cell):
        lib, top = between_taps(cell, {tap(): cells[tap()], cell: cells[cell]})
        p = BUILD / "gds" / f"{top}.gds"
        lib.write_gds(str(p))
        return p
    return Lazy(make)


@pytest.fixture(scope="session")
def lvs_case(cells):
    """(gds, cdl, top) of the row LVS checks each cell in (onslew.layout.arrays.lvs_row)."""
    from onslew import BUILD
    from onslew.layout.arrays import lvs_lib, lvs_row
    from onslew.library.netlist import row_cdl

    def make(cell):
        row = lvs_row(cell)
        lib, top = lvs_lib(cell, {n or cell: cells[n or cell] for n in row})
        p = BUILD / "gds" / f"{top}.gds"
        lib.write_gds(str(p))
        return p, row_cdl(cell, row, top, BUILD / "gds" / f"{top}.cdl"), top
    return Lazy(make)


@pytest.fixture(scope="session")
def spice(taps_gds):
    """The Magic R+C extraction of each cell between taps."""
    from onslew.tools.extract import extract
    return Lazy(lambda cell: extract(taps_gds[cell], cell, name=f"test_{cell}"))


# The longest tests first, so that no worker runs alone at the end: the Liberty regenerated
# (about half the CPU of the run, on a pool of its own), the per-cell sign-off, the block.
FIRST = ["test_views_liberty.py", "test_cells.py", "test_block.py", "test_drc.py", "test_check.py",
         "test_funcsim.py", "test_liberty_independent.py"]


def pytest_collection_modifyitems(config, items):
    def rank(item):
        name = item.path.name
        return FIRST.index(name) if name in FIRST else len(FIRST)
    items.sort(key=rank)   # stable: order within a file is kept


# Time per test file: wall (summed test durations) and CPU (user + sys of the worker and of the
# children it waited for), summed on the controller from what each report carries (the
# repository's conftest.py attaches it, for tests/ and labs/ alike). Costs nothing measurable.
import json  # noqa: E402

_stage_time, _stage_cpu, _test_cpu = {}, {}, {}


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _stage_time[stage] = _stage_time.get(stage, 0.0) + report.duration
    cpu = sum(v for k, v in report.user_properties if k == "cpu_s")
    _stage_cpu[stage] = _stage_cpu.get(stage, 0.0) + cpu
    _test_cpu[report.nodeid] = _test_cpu.get(report.nodeid, 0.0) + cpu


def pytest_terminal_summary(terminalreporter):
    if not _stage_time:
        return
    terminalreporter.write_sep("=", "time per stage (test file, summed over its tests): wall, CPU")
    for stage, t in sorted(_stage_time.items(), key=lambda kv: -_stage_cpu.get(kv[0], 0.0)):
        terminalreporter.write_line(f"{t:8.1f} s wall {_stage_cpu.get(stage, 0.0):8.1f} s CPU  {stage}")
    terminalreporter.write_line(f"{sum(_stage_time.values()):8.1f} s wall "
                                f"{sum(_stage_cpu.values()):8.1f} s CPU  (all tests)")
    out = Path(os.environ["ONSLEW_BUILD"]).parent / "cpu_per_test.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(dict(sorted(_test_cpu.items(), key=lambda kv: -kv[1])), indent=0))
    terminalreporter.write_line(f"CPU per test: {out}")
