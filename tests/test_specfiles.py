"""spec/SPEC.yaml and spec/BRIEF.yaml: the project's own copies of ../shared/spec/ (onslew.pdk.spec;
well under a second).

(a) Where ../shared/spec/ exists, each copy equals it byte for byte (`make spec` copies them);
    a copy that differs or is missing is reported, and where ../shared/spec/ does not exist the
    copies stand alone (nothing to differ from). `make spec` (copy_from_shared) writes exactly
    the shared files.
(b) The brief reader: every item has id, kind (cell, lab, fault, piece) and what; a piece says
    built_when; ids are unique. A planted copy breaking each of these is refused, naming it.
(c) The pipe reads the copies: spec_path() and brief_path() are in spec/ unless ONSLEW_SPEC /
    ONSLEW_BRIEF name another file.
"""
import pytest
import yaml

from onslew import ROOT
from onslew.pdk import spec as S

pytestmark = pytest.mark.kitfree    # reads only the repository: runs without the kit


def test_copies_equal_shared():
    if not S.SHARED.is_dir():
        print(f"{S.SHARED} is not here: the copies in spec/ stand alone")
    assert S.copy_differences() == [], \
        "spec/ differs from ../shared/spec/: run `make spec` (never edit spec/ by hand)"
    for f in S.FILES:
        assert (S.COPIES / f).exists(), f"spec/{f} is not committed"


def test_differences_are_reported(tmp_path):
    shared, copies = tmp_path / "shared", tmp_path / "copies"
    shared.mkdir()
    for f in S.FILES:
        (shared / f).write_text(f"# {f}\na: 1\n")
    S.copy_from_shared(copies, shared)
    assert S.copy_differences(copies, shared) == []
    assert [(copies / f).read_bytes() for f in S.FILES] == [(shared / f).read_bytes() for f in S.FILES]
    (copies / S.FILES[0]).write_text("# edited by hand\na: 2\n")
    assert S.copy_differences(copies, shared) == [S.FILES[0]]
    (copies / S.FILES[1]).unlink()
    assert S.copy_differences(copies, shared) == list(S.FILES)
    assert S.copy_differences(copies, tmp_path / "noshared") == []      # a clone alone
    with pytest.raises(S.SpecError, match="nospec"):
        S.copy_from_shared(copies, tmp_path / "noshared")


def test_the_pipe_reads_the_copies(monkeypatch):
    monkeypatch.delenv("ONSLEW_SPEC", raising=False)
    monkeypatch.delenv("ONSLEW_BRIEF", raising=False)
    assert S.spec_path() == ROOT / "spec" / "SPEC.yaml"
    assert S.brief_path() == ROOT / "spec" / "BRIEF.yaml"
    monkeypatch.setenv("ONSLEW_BRIEF", "/x/BRIEF.yaml")
    assert str(S.brief_path()) == "/x/BRIEF.yaml"


def test_brief_items():
    items = S.brief_items()
    assert items and {i["kind"] for i in items} <= set(S.BRIEF_KINDS)
    assert len({i["id"] for i in items}) == len(items)
    assert all(i["release"] in S.brief() for i in items)
    assert S.brief_items("cell") == [i for i in items if i["kind"] == "cell"]


def _planted(tmp_path, change):
    doc = yaml.safe_load(S.brief_path().read_text())
    change(doc)
    p = tmp_path / "BRIEF.yaml"
    p.write_text(yaml.safe_dump(doc, sort_keys=False))
    return str(p)


@pytest.mark.parametrize("change, says", [
    (lambda d: next(iter(d.values()))[0].update(kind="widget"), "unknown kind `widget`"),
    (lambda d: next(iter(d.values()))[0].pop("what"), "want a mapping with id, kind and what"),
    (lambda d: next(iter(d.values())).append(dict(next(iter(d.values()))[0])), "twice"),
    (lambda d: [i.pop("built_when") for r in d.values() for i in r if i["kind"] == "piece"], "built_when"),
    (lambda d: d.update(release_9="not a list"), "not a list"),
])
def test_brief_reader_refuses(tmp_path, change, says):
    with pytest.raises(S.SpecError, match=says):
        S.load_brief(_planted(tmp_path, change))


def test_missing_copy_says_nospec(tmp_path):
    with pytest.raises(S.SpecError, match="nospec"):
        S.load_brief(str(tmp_path / "BRIEF.yaml"))
    with pytest.raises(S.SpecError, match="nospec"):
        S.load_spec(str(tmp_path / "SPEC.yaml"))
