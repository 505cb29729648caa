"""For every test of the repository (tests/ and labs/): the CPU time since the previous report
(user + sys of this process and of the children it waited for: ngspice, KLayout, Magic, ...),
attached to each report as the user property `cpu_s`; tests/conftest.py sums it per file. A
session fixture's work counts where it was first asked for."""
import resource

import pytest

_last_cpu = [None]


def _cpu_now():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def pytest_sessionstart(session):
    _last_cpu[0] = _cpu_now()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    now = _cpu_now()
    outcome.get_result().user_properties.append(("cpu_s", now - (_last_cpu[0] if _last_cpu[0] is not None else now)))
    _last_cpu[0] = now
