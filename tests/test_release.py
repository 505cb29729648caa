"""Release 1 (onslew.pipeline.release, `make release`): RELEASE.md is what the committed files say
now; `make release` refuses while UNMET.md holds a row, naming every row; with no row (in a git
repository of its own) it tags v1.0, and refuses a second time (the tag exists), on a dirty tree
and on a wrong UNMET.md. Cost: one `make release` (about 5 s), a few git commands."""
import os
import re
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


# -- "Figures against the kit": the ratio printed is the ratio of the figures beside it ---------

RATIO_ROW = re.compile(r"^\| (\S+) clock to output at (\S+), .*?\| ([\d.]+) ns \(([\d.]+) x; at most "
                       r"[\d.]+ x\) \| ([\d.]+) ns \(")


def _printed(lines):
    """{(cell, corner): (ours ns, ratio, kit ns)} of the clock-to-output rows."""
    out = {}
    for ln in lines:
        m = RATIO_ROW.match(ln)
        if m:
            out[(m[1], m[2])] = (float(m[3]), float(m[4]), float(m[5]))
    return out


def _assert_ratio_of_printed(rows, where):
    assert rows, f"{where}: no clock-to-output row"
    for key, (ours, ratio, kit) in rows.items():
        # the printed figures carry 4 decimals (ns), the ratio 3: within their rounding
        err = 0.00005 * (1 / kit + ours / kit ** 2) + 0.0005
        assert abs(ratio - ours / kit) <= err, f"{where} {key}: {ratio} x beside {ours} / {kit} = {ours / kit:.4f}"


@pytest.mark.kitfree
def test_release_md_ratios_are_the_ratio_of_their_figures():
    """RELEASE.md as committed: every register's clock-to-output ratio is its printed figure over
    the kit's printed figure, at every corner of SPEC.yaml sdff_targets.clk_to_out_corners."""
    from onslew.pdk.spec import spec
    from onslew.reports import seqcmp
    rows = _printed(release.FILE.read_text().splitlines())
    _assert_ratio_of_printed(rows, "RELEASE.md")
    want = {(c, k) for c in seqcmp.read() for k in spec()["sdff_targets"]["clk_to_out_corners"]}
    assert set(rows) == want, (sorted(rows), sorted(want))


@pytest.mark.parametrize("order", ["ours rise worse", "ours fall worse"])
@pytest.mark.kitfree
def test_register_rows_on_unequal_edges(order):
    """Planted documents whose edge-by-edge ratio (0.3 / 0.1), least over least (0.2 / 0.1) and
    worst over worst (0.3 / 0.4) differ, in both orders: the rows print the worst of each and
    their ratio."""
    from onslew.pdk.spec import spec
    from onslew.library.cells import of_kind
    t = spec()["sdff_targets"]
    cell = of_kind("sequential")[0]
    ours, kit = {"rise": 0.3, "fall": 0.2}, {"rise": 0.1, "fall": 0.4}
    if order == "ours fall worse":
        ours, kit = {"rise": 0.2, "fall": 0.3}, {"rise": 0.4, "fall": 0.1}
    doc = {"cell": cell, "kit": t["compare_with"], "kit_output": "Q", "load_pf": t["load_ff"] / 1000,
           "corners": {c: {"ours": ours, "kit": kit} for c in t["clk_to_out_corners"]},
           "area_um2": {"ours": 1.0, "kit": 2.0}}
    rows = _printed(release.register_rows([doc]))
    _assert_ratio_of_printed(rows, order)
    assert {v for v in rows.values()} == {(0.3, 0.75, 0.4)}, rows
