"""UNMET.md against onslew/pipeline/unmet.py, its one owner (nothing simulates here: about 3 CPU-s).

Figures: every source gives verdicts; UNMET.md lists exactly the missed ones with the measured
value as the check words it. Planted on copies of the text: a missed figure's row dropped, its
measured value made stale, a row added for a met figure, a row naming no checked figure, a
figure listed twice - each fails; and verdicts flipped (a missed one met, a met one missed)
fail against the committed text.
Items: UNMET.md's "Not built yet" lists exactly the brief's unbuilt items, as the brief words
them. Planted: an unbuilt item's row dropped, a row for a built item, a row for no item of the
brief, a row whose words are not the brief's - each fails. What "built" means is shown on
planted folders: an empty labs/<id>/, a lab without a lab.yaml, a lab whose grader CI does not
collect, a `brief:` tag on a fault of an unbuilt lab or of a cell folder that is not a library
cell - none counts; the complete planted lab and the tagged cell do.
CI's print: both tables and the counts line, from the file.
CI's time on 2 cores (README.md "What CI costs", the last 2-cores-alone row) against
gates.ci_minutes_max: at, just inside and just past the limit; two rows in both orders (the
later counts); no row (not measured) and a garbled row (an error).
"""
import shutil
import subprocess
import sys

import pytest
import yaml

from onslew import ROOT
from onslew.pipeline import unmet
from onslew.library.cells import Library, names
from onslew.pdk.spec import brief_items

TEXT = unmet.FILE.read_text()


@pytest.fixture(scope="module")
def vs():
    return unmet.verdicts()


@pytest.fixture(scope="module")
def missing():
    return unmet.unbuilt()


def fig_row(text, figure):
    return next(l for l in text.splitlines() if l.startswith("|") and figure in l.split("|")[1])


# ---------------------------------------------------------------- the committed list
def test_unmet_md_is_right(vs, missing):
    assert unmet.problems(TEXT, vs, missing) == []


def test_every_source_gives_verdicts():
    for name, fn in unmet.SOURCES.items():
        got = fn()
        assert got, f"the source {name} gives no verdict"
        assert all(v.source == name and isinstance(v.met, bool) and v.measured for v in got), got


# ---------------------------------------------------------------- figures, planted
def test_missed_figure_without_row_or_stale_value_fails(vs, missing):
    missed = [v for v in vs if not v.met]
    assert missed, "no missed figure to plant on"
    for v in missed:
        row = fig_row(TEXT, v.figure)
        dropped = TEXT.replace(row + "\n", "")
        assert any("has no row" in p for p in unmet.problems(dropped, vs, missing)), v
        cells = row.split("|")
        cells[3] = cells[3].replace(v.measured, "0.0001 x")
        stale = TEXT.replace(row, "|".join(cells))
        assert any("does not give the measured" in p for p in unmet.problems(stale, vs, missing)), v


def test_row_for_met_figure_fails(vs, missing):
    met = [v for v in vs if v.met]
    assert met, "no met figure to plant on"
    for v in met:
        extra = TEXT.replace(unmet.FIG_HEAD + "\n|---|---|---|---|---|\n",
                             unmet.FIG_HEAD + f"\n|---|---|---|---|---|\n| {v.figure} | x | {v.measured} | planted | today |\n")
        assert extra != TEXT
        assert any("still lists it" in p for p in unmet.problems(extra, vs, missing)), v


def test_orphan_and_twice_listed_rows_fail(vs, missing):
    head = unmet.FIG_HEAD + "\n|---|---|---|---|---|\n"
    orphan = TEXT.replace(head, head + "| a figure nobody checks | x | 1 % | planted | today |\n")
    assert any("names no figure" in p for p in unmet.problems(orphan, vs, missing))
    v = next(v for v in vs if not v.met)
    twice = TEXT.replace(head, head + fig_row(TEXT, v.figure) + "\n")
    assert any(": 2 rows" in p for p in unmet.problems(twice, vs, missing))


def test_flipped_verdicts_fail(vs, missing):
    k = next(i for i, v in enumerate(vs) if not v.met)
    flipped = list(vs)
    flipped[k] = vs[k]._replace(met=True)
    assert any("still lists it" in p for p in unmet.problems(TEXT, flipped, missing))
    k = next(i for i, v in enumerate(vs) if v.met)
    flipped = list(vs)
    flipped[k] = vs[k]._replace(met=False)
    assert any("has no row" in p for p in unmet.problems(TEXT, flipped, missing))


# ---------------------------------------------------------------- items, planted
def item_line(text, iid):
    return next(l for l in text.splitlines() if l.startswith(f"| {iid} |"))


def test_item_rows_planted(vs, missing):
    assert missing, "nothing unbuilt to plant on"
    it, _ = missing[0]
    dropped = TEXT.replace(item_line(TEXT, it["id"]) + "\n", "")
    assert any("has no row" in p and it["id"] in p for p in unmet.problems(dropped, vs, missing))
    reworded = TEXT.replace(item_line(TEXT, it["id"]), item_line(TEXT, it["id"]).replace(it["what"], "something else"))
    assert any("not the brief's" in p for p in unmet.problems(reworded, vs, missing))
    built = next(i for i in brief_items() if i["id"] not in {m["id"] for m, _ in missing})
    extra = TEXT.rstrip("\n") + "\n| " + " | ".join(unmet.item_row(built)) + " |\n"
    assert any("is built but" in p for p in unmet.problems(extra, vs, missing))
    extra = TEXT.rstrip("\n") + "\n| nosuchitem | cell | 1 |  | planted |\n"
    assert any("names no item" in p for p in unmet.problems(extra, vs, missing))


@pytest.mark.kitfree
def test_write_items_reproduces_the_table(tmp_path, missing):
    p = tmp_path / "UNMET.md"
    p.write_text(TEXT)
    unmet.write_items(missing, p)
    assert p.read_text() == TEXT, "UNMET.md's Not built yet table is stale: python3 -m onslew.pipeline.unmet --write"


# ---------------------------------------------------------------- what built means, planted
@pytest.mark.kitfree
def test_cells_built_are_the_library():
    for it in brief_items("cell"):
        assert unmet.cell_status(it["id"])[0] == (it["id"] in names()), it["id"]


def _lab(root, lab, handout=True, lab_yaml=True, grader="test_grade.py", faults=()):
    d = root / lab
    d.mkdir(parents=True)
    if handout:
        (d / "HANDOUT.md").write_text("# planted\n\n![the layout](ref.png)\n")
        (d / "ref.png").write_bytes(b"\x89PNG planted")
    (d / "starter").mkdir()
    (d / "starter" / "layout.py").write_text("# planted starter\n")
    (d / "reference").mkdir()
    (d / "reference" / "layout.py").write_text("# planted reference\n")
    (d / grader).write_text("def test_planted():\n    assert False\n")
    if lab_yaml:
        (d / "lab.yaml").write_text(yaml.safe_dump({
            "starter": "starter", "reference": "reference", "grader": grader,
            "faults": [{"what": "planted", "brief": f} for f in faults]}))
    return d


@pytest.mark.kitfree
def test_lab_built_only_when_whole_and_collected(tmp_path):
    lab = brief_items("lab")[0]["id"]
    fault = brief_items("fault")[0]["id"]
    labs = tmp_path / "labs"
    (labs / lab).mkdir(parents=True)                                   # empty folder
    assert not unmet.lab_status(lab, labs, [labs])[0]
    assert fault not in unmet.fault_carriers(labs=labs, collected=[labs])
    shutil.rmtree(labs / lab)
    _lab(labs, lab, lab_yaml=False, faults=[fault])                    # no lab.yaml
    assert not unmet.lab_status(lab, labs, [labs])[0]
    shutil.rmtree(labs / lab)
    _lab(labs, lab, handout=False, faults=[fault])                     # no handout
    assert not unmet.lab_status(lab, labs, [labs])[0]
    shutil.rmtree(labs / lab)
    _lab(labs, lab, grader="grade.py", faults=[fault])                 # not a pytest file
    assert not unmet.lab_status(lab, labs, [labs])[0]
    shutil.rmtree(labs / lab)
    _lab(labs, lab, faults=[fault])
    ok, why = unmet.lab_status(lab, labs, [tmp_path / "elsewhere"])    # CI does not collect it
    assert not ok and "testpaths" in why
    assert fault not in unmet.fault_carriers(labs=labs, collected=[tmp_path / "elsewhere"])
    ok, doc = unmet.lab_status(lab, labs, [labs])                      # whole and collected
    assert ok, doc
    assert unmet.fault_carriers(labs=labs, collected=[labs])[fault] == [f"lab {lab} fault 1"]
    assert unmet.lab_status(lab, labs)[0] is False                     # pytest.ini: not under tests/


@pytest.mark.kitfree
def test_handouts_need_their_pictures(tmp_path):
    labs = tmp_path / "labs"
    rel = brief_items("lab")[0]["release"]
    for it in brief_items("lab"):
        if it["release"] == rel:
            _lab(labs, it["id"])
    assert unmet.handouts_built(rel, labs)[0]
    lab = brief_items("lab")[0]["id"]
    (labs / lab / "ref.png").unlink()
    ok, why = unmet.handouts_built(rel, labs)
    assert not ok and "ref.png" in why


@pytest.mark.kitfree
def test_brief_tag_counts_on_a_library_cell_only(tmp_path):
    tagged = {e["brief"]: c for c in names() for e in Library(ROOT / "cells").damage(c) if e.get("brief")}
    assert tagged, "no cell.yaml damage entry carries a brief: tag"
    fault, cell = next(iter(tagged.items()))
    root = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / cell, root / cell)
    assert fault in unmet.fault_carriers(Library(root), labs=tmp_path / "nolabs")
    (root / cell / "layout.py").unlink()                               # not a whole library cell
    assert fault not in unmet.fault_carriers(Library(root), labs=tmp_path / "nolabs")
    (root / cell / "cell.yaml").unlink()
    assert fault not in unmet.fault_carriers(Library(root), labs=tmp_path / "nolabs")


@pytest.mark.kitfree
def test_block_piece(monkeypatch):
    import onslew.pipeline.block as B
    ok, why = unmet.block_built()
    assert ok == (set(unmet.lef_macros()) <= set(B.block_cells())), why
    monkeypatch.setattr(B, "block_cells", lambda: unmet.lef_macros())
    assert unmet.block_built()[0]
    monkeypatch.setattr(B, "block_cells", lambda: unmet.lef_macros()[1:])
    assert not unmet.block_built()[0]


@pytest.mark.kitfree
def test_unknown_piece_is_not_built():
    ok, why = unmet.item_status({"id": "nopiece", "kind": "piece", "what": "x", "built_when": "x"})
    assert not ok and "no rule" in why


# ---------------------------------------------------------------- CI's print
@pytest.mark.kitfree
def test_ci_prints_both_tables_and_counts():
    p = subprocess.run([sys.executable, "-m", "onslew.pipeline.unmet", "--print"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    n_fig, n_item = len(unmet.table(TEXT, unmet.FIG_HEAD)), len(unmet.table(TEXT, unmet.ITEM_HEAD))
    assert n_fig and n_item
    lines = p.stdout.splitlines()
    assert lines[-1] == f"=== {n_fig} unmet figures, {n_item} items not built"
    assert unmet.FIG_HEAD in lines and unmet.ITEM_HEAD in lines
    assert sum(l.startswith("| ") for l in lines) == n_fig + n_item + 2
    ci = (ROOT / ".ci" / "run").read_text()
    assert "python3 -m onslew.pipeline.unmet --print" in ci


# ---------------------------------------------------------------- CI's time on 2 cores
def _ci_table(*rows):
    head = "**What CI costs**\n\n| | wall | CPU | kit DRC runs | ngspice runs |\n|---|---|---|---|---|\n"
    return head + "".join(f"| {name} | {wall} min | {cpu} CPU-min | 19 | 5660 |\n" for name, wall, cpu in rows)


@pytest.mark.kitfree
@pytest.mark.parametrize("wall, met", [("60.0", True), ("59.9", True), ("60.1", False), ("73.9", False)])
def test_ci_time_against_the_limit(wall, met):
    """The last 2-cores-alone row against gates.ci_minutes_max (60): at the limit and 0.1 min
    inside are met, 0.1 min past is not; rows of other core counts do not count."""
    text = _ci_table(("2 cores alone, issue 1 (abc1234, 10 tests)", wall, "99.0"),
                     ("8 cores, issue 1 (abc1234, 10 tests)", "10.0", "99.0"))
    [(fig, limit, got, ok)] = unmet.ci_verdicts(text, 60.0)
    assert (ok, limit) == (met, 60.0) and got.startswith(f"{wall} min (issue 1 (abc1234"), got


@pytest.mark.kitfree
@pytest.mark.parametrize("order", ["slow last", "fast last"])
def test_ci_time_is_the_last_run_not_the_least_or_greatest(order):
    """Two 2-cores-alone rows, 55.0 and 65.0 min, in both orders: the verdict is the later row's
    (rows are added as runs are made), neither the least nor the greatest."""
    rows = [("2 cores alone, issue 1 (aaa1111)", "55.0", "99.0"), ("2 cores alone, issue 2 (bbb2222)", "65.0", "99.0")]
    if order == "fast last":
        rows.reverse()
    [(_, _, got, ok)] = unmet.ci_verdicts(_ci_table(*rows), 60.0)
    assert got.startswith(rows[-1][1]) and ok == (float(rows[-1][1]) <= 60.0), (order, got)


@pytest.mark.kitfree
def test_ci_time_missing_or_garbled():
    """No 2-cores-alone row: not measured, not met; such a row that cannot be read: an error."""
    [(_, _, got, ok)] = unmet.ci_verdicts(_ci_table(("8 cores, issue 1", "10.0", "50.0")), 60.0)
    assert got == "not measured" and ok is False
    with pytest.raises(ValueError, match="cannot read the CI row"):
        unmet.ci_verdicts(_ci_table(("2 cores alone, issue 1", "about 70", "99.0")), 60.0)
    [(_, limit, _, _)] = unmet.ci_verdicts()
    assert limit == float(unmet.spec()["gates"]["ci_minutes_max"])
