"""The labs' pytest graders:  pytest labs/<lab> --gds=SUBMISSION.gds   (make grade LAB=<lab> GDS=...)

One test per criterion of labs/<lab>/lab.yaml, each failing with the grader's message
(onslew/pipeline/grade.py); the report (report.md, report.xml, pictures) lands in the submission's run
folder under ONSLEW_BUILD (default build/), and its path ends the run. Without --gds the lab's
reference (of each of its cells) is graded (CI: full marks). Exit status: pytest's 0 (every criterion passes) and 1 (one
fails); 2 for a bad submission and 3 for a missing kit or tool (`nokit`: every program the lab's
criteria run is looked for on PATH before anything is graded, a missing one named), as
onslew.pipeline.grade says.
"""
import pytest

_reports = []


def pytest_addoption(parser):
    parser.addoption("--gds", action="store", default=None,
                     help="the submission to grade (a GDS file; default: the lab's reference)")


def grade_for(config, lab):
    """[Result] of grading the --gds file (or the lab's reference of each of its cells) for lab,
    once per session."""
    from onslew.pipeline.grade import grade_many
    from onslew.pipeline.lab import EXIT, write_lab_gds
    from onslew.pdk.kit import NoKit
    key = f"_onslew_grade_{lab}"
    if not hasattr(config, key):
        gds = config.getoption("--gds")
        try:
            files = [gds] if gds is not None else list(write_lab_gds(lab)["reference"].values())
            res = grade_many(lab, files)
        except NoKit as e:
            pytest.exit(f"grade: {e}", returncode=EXIT["nokit"])
        for r in res:
            if r.bad:
                pytest.exit(f"grade: bad submission: {r.bad} (report: {r.run_dir / 'report.md'})",
                            returncode=EXIT["bad"])
        setattr(config, key, res)
        _reports.extend(res)
    return getattr(config, key)


def pytest_generate_tests(metafunc):
    """A lab's test_criterion runs once per criterion of its lab.yaml (its module's LAB)."""
    lab = getattr(metafunc.module, "LAB", None)
    if lab and "criterion" in metafunc.fixturenames:
        from onslew.pipeline.lab import read_lab
        metafunc.parametrize("criterion", [c["id"] for c in read_lab(lab)["criteria"]])


@pytest.fixture
def failures(result, criterion):
    """'cell: criterion (what): message' of every graded submission failing `criterion`."""
    return [f"{r.cell}: {criterion} ({r.verdict(criterion).what}): {r.verdict(criterion).message}"
            for r in result if not r.verdict(criterion).ok]


@pytest.fixture(scope="module")
def result(request):
    """The graded submission(s) of the requesting lab's test module (its LAB): [Result]."""
    return grade_for(request.config, request.module.LAB)


def pytest_terminal_summary(terminalreporter):
    for r in _reports:
        terminalreporter.write_line(f"grade {r.lab} {r.cell}: {r.earned()} points; report {r.run_dir / 'report.md'}")
