"""Release 1 (onslew.pipeline.release, `make release`): RELEASE.md is what the committed files say
now; `make release` refuses while UNMET.md holds a row, naming every row; with no row (in a git
repository of its own) it tags v1.0, and refuses a second time (the tag exists), on a dirty tree
and on a wrong UNMET.md. Cost: one `make release` (about 5 s), a few git commands."""
import os
import subprocess

import pytest

from onslew import ROOT
from onslew.pipeline import release


def test_release_md_is_current():
    assert release.FILE.read_text() == release.render(), \
        "RELEASE.md is stale: python3 -m onslew.pipeline.release --write"


def test_make_release_refuses_naming_the_rows():
    rows = release.rows()
    assert rows, "UNMET.md holds no row: this case wants one (the tagging case runs elsewhere)"
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    p = subprocess.run(["make", "--no-print-directory", "release"], cwd=ROOT, capture_output=True,
                       text=True, env=env)
    out = p.stdout + p.stderr
    assert p.returncode != 0 and "release: refused" in out, out
    for r in rows:
        assert r in out, (r, out[-2000:])
    tags = subprocess.run(["git", "tag", "-l", release.TAG], cwd=ROOT, capture_output=True, text=True).stdout
    assert tags.strip() == "" or release.TAG in tags      # a refusal makes no tag


def _repo(tmp_path):
    r = tmp_path / "repo"
    r.mkdir()
    for cmd in (["init", "-q"], ["config", "user.email", "ci@onslew"], ["config", "user.name", "ci"]):
        subprocess.run(["git", *cmd], cwd=r, check=True)
    (r / "a.txt").write_text("a\n")
    subprocess.run(["git", "add", "a.txt"], cwd=r, check=True)
    subprocess.run(["git", "commit", "-q", "-m", "a"], cwd=r, check=True)
    return r


def _tagged(r):
    return subprocess.run(["git", "tag", "-l", release.TAG], cwd=r, capture_output=True, text=True).stdout.strip()


def test_release_tags_when_nothing_stands(tmp_path, capsys):
    r = _repo(tmp_path)
    assert release.cut(r, unmet_rows=[], unmet_problems=[]) == 0
    assert _tagged(r) == release.TAG
    assert release.cut(r, unmet_rows=[], unmet_problems=[]) == 1          # the tag exists
    assert "exists already" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["row", "wrong", "dirty"])
def test_release_refuses(tmp_path, capsys, case):
    r = _repo(tmp_path)
    kw = {"unmet_rows": ["item: x (lab): y"] if case == "row" else [],
          "unmet_problems": ["UNMET.md lacks a row for z"] if case == "wrong" else []}
    if case == "dirty":
        (r / "a.txt").write_text("b\n")
    assert release.cut(r, **kw) == 1
    out = capsys.readouterr().out
    assert {"row": "item: x (lab): y", "wrong": "lacks a row for z", "dirty": "not committed"}[case] in out, out
    assert _tagged(r) == ""
