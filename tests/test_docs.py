"""The docs say of runs and of tests only what a run and a test give (issue 35; the rules:
tests/docrules.py). Every committed .md but the planted ones is read: a figure of a run names
its commit and command, a named test file comes with a test function of it, every named test
function exists, and a generated doc is held to its generator by a named test.

The three statements the issue found (tests/cases/docs/issue35.md) fail the rules, each on its
own line; written as the issue wants (issue35_mended.md) they pass. Each rule, each kind of
figure and each kind of name is planted on both sides; an unreadable doc, no doc, no test file
and no git are errors, never a pass. No kit; 3.1 s of CPU in the 8-core `.ci/run` of c216992
(git cat-file, the ast of the test files)."""
import os
import subprocess
import sys

import pytest

import docrules
from onslew import ROOT
from pathwithout import path_without

CASES = ROOT / "tests" / "cases" / "docs"
DOCS = docrules.docs()
TESTS = docrules.test_functions()
GOOD = "4a904ab"          # a commit of this repository (issue 34's last)


def _problems(text, name="planted.md"):
    return docrules.problems(name, text=text, tests=TESTS)


def _not_a_commit():
    """A hash-shaped word that git does not resolve here (checked, not assumed)."""
    for h in ("abc1234", "abc1235", "abc1236", "fed9876"):
        if not docrules.commits([h])[h]:
            return h
    raise AssertionError("every planted hash resolves: pick others")


# ---------------------------------------------------------------- the project's own docs
@pytest.mark.kitfree
@pytest.mark.parametrize("doc", [p.relative_to(ROOT).as_posix() for p in DOCS])
def test_doc_follows_the_rules(doc):
    assert docrules.problems(ROOT / doc, tests=TESTS) == []


@pytest.mark.kitfree
def test_docs_are_found():
    names = {p.relative_to(ROOT).as_posix() for p in DOCS}
    for must in ("README.md", "UNMET.md", "RELEASE.md", "lib/REPORT.md", "labs/README.md",
                 "cells/README.md"):
        assert must in names, must
    assert not any(n.startswith("tests/cases/docs/") for n in names)


@pytest.mark.kitfree
@pytest.mark.parametrize("doc", sorted(docrules.GENERATED))
def test_generated_doc_is_held_by_a_test(doc):
    f, name = docrules.GENERATED[doc].split("::")
    assert (ROOT / doc).is_file(), doc
    assert name in TESTS.get(f, set()), f"{doc}: {docrules.GENERATED[doc]} is not a test"


# ---------------------------------------------------------------- the issue's statements
@pytest.mark.kitfree
def test_issue35_statements_fail_each_on_its_line():
    out = docrules.problems(CASES / "issue35.md", tests=TESTS)
    lines = (CASES / "issue35.md").read_text().split("\n")
    at = {k + 1: line for k, line in enumerate(lines)}
    heading = next(n for n, t in at.items() if t.startswith("## What `make` does"))
    seqsim = next(n for n, t in at.items() if t.startswith("`tests/test_seqsim.py` checks"))
    kitfree = next(n for n, t in at.items() if t.startswith("Tests that need no kit"))
    got = {(int(p.split(":")[1]), p.split(": ", 1)[1].split(" (")[0]) for p in out}
    assert (heading, "a figure of a run without the commit it was measured at") in got, out
    # the heading names its command (`make`) but not the commit of its figures
    assert any(n == seqsim - 1 and "test_seqsim.py but no test function" in m for n, m in got), out
    assert (kitfree, "a figure of a run without the commit it was measured at") in got, out
    assert {n for n, _ in got} == {heading, seqsim - 1, kitfree}, out


@pytest.mark.kitfree
def test_issue35_statements_mended_pass():
    assert docrules.problems(CASES / "issue35_mended.md", tests=TESTS) == []


# ---------------------------------------------------------------- each rule, both sides
FIGURES = ["took 294 s wall", "30.4 CPU-min", "44 CPU-s", "about 5 minutes", "12 min",
           "406 tests", "687 of 1438", "372 of them", "86 steps", "ngspice 4772", "12 drc runs",
           "measured 4.76 ns"]


@pytest.mark.kitfree
@pytest.mark.parametrize("fig", FIGURES)
def test_each_kind_of_figure_wants_commit_and_command(fig):
    bare = _problems(f"It {fig} on 8 cores.\n")
    assert any("without the commit" in p for p in bare) and any("without the command" in p for p in bare), bare
    assert any("without the command" in p for p in _problems(f"It {fig} at {GOOD}.\n")), fig
    assert any("without the commit" in p for p in _problems(f"`make` {fig}.\n")), fig
    assert _problems(f"`make` at {GOOD}: {fig}.\n") == []


@pytest.mark.kitfree
def test_a_hash_that_is_no_commit_fails():
    h = _not_a_commit()
    out = _problems(f"`make` at {h}: 453 s wall.\n")
    assert any(f"{h} is no commit" in p for p in out) and any("without the commit" in p for p in out), out


@pytest.mark.kitfree
@pytest.mark.parametrize("text", ["W 0.30 um and L 0.13 um, a delay of 141.1 ps, 10 fF",
                                  "a 0.5 ns low phase, 12 cycles, 5 % either way",
                                  "0 route violations; DRC 0 markers; LVS matches",
                                  "```\nmake   # 453 s wall\n```"])
def test_a_figure_of_the_design_or_in_code_is_not_a_run(text):
    assert _problems(text + "\n") == []


@pytest.mark.kitfree
def test_a_table_row_takes_its_command_from_the_paragraph_above():
    table = f"| run | wall |\n|---|---|\n| 8 cores ({GOOD}) | 22.0 min |\n"
    assert _problems("On clean clones, `.ci/run`:\n\n" + table) == []
    assert any("without the command" in p for p in _problems("On clean clones:\n\n" + table))
    assert any("without the command" in p                     # not from above a heading
               for p in _problems("On clean clones, `.ci/run`:\n\n## Costs\n\n" + table))
    assert any("without the commit" in p
               for p in _problems("By `.ci/run`:\n\n| run | wall |\n|---|---|\n| 8 cores | 22.0 min |\n"))


@pytest.mark.kitfree
@pytest.mark.parametrize("text, want", [
    ("`tests/test_seqsim.py` checks the sizes.", "test_seqsim.py but no test function"),
    ("`tests/test_seqsim.py` checks the pattern (`test_lvs`).", "test_seqsim.py but no test function"),
    ("`tests/test_gone.py` checks it (`test_pattern`).", "tests/test_gone.py, which does not exist"),
    ("It is checked (`test_cdl_topology_and_limits`).", "`test_cdl_topology_and_limits` is no test function"),
    ("It is checked (`tests/test_nokit.py::test_pattern`).", "is not a test function of tests/test_nokit.py"),
    ("A test fails while a copy differs.", "names no test function"),
    ("Every test reads the kit.", "names no test function"),
])
def test_a_test_claim_without_its_test_fails(text, want):
    out = _problems(text + "\n")
    assert any(want in p for p in out), out


@pytest.mark.kitfree
@pytest.mark.parametrize("text", [
    "`tests/test_seqsim.py` checks the pattern (`test_pattern`).",
    "It is checked (`tests/test_seqsim.py::test_pattern`).",
    "A test fails while a copy differs (`test_copies_equal_shared`).",
    "`labs/sdff/test_lab_sdff.py` grades the reference (`test_criterion`).",
    "No test holds these limits.",
    "It says ``grade: nokit: the program `magic` is not on PATH`` (`tests/test_labs.py`, "
    "`test_missing_tool_exits_3`).",
])
def test_a_test_claim_with_its_test_passes(text):
    assert _problems(text + "\n") == []


# ---------------------------------------------------------------- what cannot run fails
@pytest.mark.kitfree
def test_an_unreadable_doc_is_an_error(tmp_path):
    p = tmp_path / "bad.md"
    p.write_bytes(b"measured \xff\xfe 12 s\n")
    with pytest.raises(UnicodeDecodeError):
        docrules.problems(p, root=tmp_path, tests=TESTS)


@pytest.mark.kitfree
def test_no_doc_or_no_test_file_is_an_error(tmp_path):
    with pytest.raises(RuntimeError, match="git ls-files failed"):
        docrules.docs(tmp_path)                                   # not a repository
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / ".gitignore").write_text(".venv/\n")
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / "README.md").write_text("12 s wall\n")   # ignored: not one of ours
    with pytest.raises(RuntimeError, match="no .md file"):
        docrules.docs(tmp_path)
    (tmp_path / "new.md").write_text("x\n")                        # not committed yet: read
    assert docrules.docs(tmp_path) == [tmp_path / "new.md"]
    (tmp_path / "tests").mkdir()
    (tmp_path / "labs").mkdir()
    with pytest.raises(RuntimeError, match="no test file"):
        docrules.test_functions(tmp_path)


@pytest.mark.kitfree
def test_without_git_the_commits_cannot_be_read(tmp_path):
    env = dict(os.environ, PATH=path_without("git", tmp_path))
    code = ("import sys; sys.path.insert(0, 'tests'); import docrules; "
            f"print(docrules.problems('x.md', text='`make` at {GOOD}: 453 s wall.\\n'))")
    p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode != 0 and "git" in p.stderr, (p.returncode, p.stdout, p.stderr[-500:])


@pytest.mark.kitfree
def test_command_line_exit_status(tmp_path):
    def run(*files):
        return subprocess.run([sys.executable, "tests/docrules.py", *files], cwd=ROOT,
                              capture_output=True, text=True)
    bad = run(str(CASES / "issue35.md"))
    assert bad.returncode == 1 and "issue35.md:" in bad.stdout, bad.stdout
    good = run(str(CASES / "issue35_mended.md"))
    assert good.returncode == 0 and "no problem" in good.stdout, good.stdout
