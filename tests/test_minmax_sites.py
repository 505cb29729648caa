"""Every min() and max() of onslew/ (outside onslew/layout/: geometry the kit's DRC and LVS
judge) is in tests/cases/minmax_sites.yaml, and every one whose value is judged, reported or
written (to lib/REPORT.md, RELEASE.md, UNMET.md, a verdict, the Liberty or the Verilog model)
is held: on a copy of the repository with that one call swapped (min for max, or max for min;
tests/minmax.py), the tests the list names for it fail. The rest carry the reason they are
not such a value (a bench's schedule, a clamp to the rails, a worker count, a column width).

Cost: one pytest run of a few kitfree tests per held site (about 1.5 CPU-s each) and one run
of all of them on the unmutated copy; a copy of the repository's sources (no build/, no .git)
per pytest worker.
"""
import pytest
import yaml

from minmax import ROOT, make_copy, run_mutant, run_tests, scan

LIST = ROOT / "tests" / "cases" / "minmax_sites.yaml"


def _read():
    doc = yaml.safe_load(LIST.read_text())
    if not isinstance(doc, dict) or not doc:
        raise ValueError(f"{LIST}: not a mapping of site ids")
    return doc


SITES = _read()
HELD = {s: e["tests"] for s, e in SITES.items() if isinstance(e, dict) and e.get("tests")}


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    return make_copy(tmp_path_factory.mktemp("minmax") / "repo")


def listing_problems(found, sites):
    """What the list gets wrong against the calls found in onslew/ (scan())."""
    bad = [f"{s}: not in {LIST.name} (hold it with a test, or give the reason it needs none)"
           for s in found if s not in sites]
    bad += [f"{s}: listed, but onslew/ has no such call (a site moved or went: list it again)"
            for s in sites if s not in found]
    for s, e in sites.items():
        if not isinstance(e, dict) or (bool(e.get("tests")) == bool(e.get("not_judged"))):
            bad.append(f"{s}: give either `tests:` (node ids) or `not_judged:` (a reason), not both")
        elif e.get("tests") and not all(isinstance(t, str) and "::" in t for t in e["tests"]):
            bad.append(f"{s}: `tests:` must be pytest node ids (file::test)")
        elif e.get("tests") and not e.get("what"):
            bad.append(f"{s}: say `what:` value the site judges, reports or writes")
    return bad


@pytest.mark.kitfree
def test_every_site_is_listed_once_with_tests_or_a_reason():
    bad = listing_problems(scan(), SITES)
    assert not bad, "\n".join(bad)


@pytest.mark.kitfree
def test_listing_check_bites():
    """Planted lists: a call left out, a listed call that is gone, an entry with both or neither
    of tests and a reason, tests that are no node ids, tests without `what:` each fail."""
    found = scan()
    site = next(iter(HELD))
    cases = {"left out": {k: v for k, v in SITES.items() if k != site},
             "gone": {**SITES, "onslew/nowhere.py:f:max#1": {"not_judged": "x"}},
             "both": {**SITES, site: {**SITES[site], "not_judged": "x"}},
             "neither": {**SITES, site: {"what": "x"}},
             "no node id": {**SITES, site: {"what": "x", "tests": ["tests/test_seqcmp.py"]}},
             "no what": {**SITES, site: {"tests": SITES[site]["tests"]}}}
    for name, sites in cases.items():
        assert listing_problems(found, sites), name


@pytest.mark.kitfree
def test_the_named_tests_pass_on_the_unmutated_copy(copy):
    """Without it every mutant would fail for another reason and hold nothing."""
    tests = sorted({t for ts in HELD.values() for t in ts})
    rc, out = run_tests(copy, tests)
    assert rc == 0, f"the tests of {LIST.name} do not pass on an unmutated copy (exit {rc}):\n{out[-3000:]}"


@pytest.mark.kitfree
def test_a_site_its_tests_do_not_hold_passes_swapped(copy):
    """The other side: swapped, a site run with tests that never reach it passes (exit 0), so
    test_swapped_site_fails_its_tests would fail on a list that names the wrong tests."""
    site = "onslew/reports/seqcmp.py:clk_to_out:max#1"
    rc, out = run_mutant(copy, site, scan()[site],
                         ["tests/test_minmax_code.py::test_rail_distance_is_to_the_nearer_rail"])
    assert rc == 0, out[-2000:]


@pytest.mark.parametrize("site", sorted(HELD))
@pytest.mark.kitfree
def test_swapped_site_fails_its_tests(copy, site):
    where = scan().get(site)
    assert where is not None, f"{site}: no such call in onslew/"
    rc, out = run_mutant(copy, site, where, HELD[site])
    assert rc == 1, (f"{site} swapped ({where[3]} -> the other): its tests {HELD[site]} "
                     f"{'passed' if rc == 0 else f'could not run (exit {rc})'}:\n{out[-2000:]}")
