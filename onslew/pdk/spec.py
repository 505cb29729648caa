"""The project's targets, conventions and brief: spec/SPEC.yaml and spec/BRIEF.yaml, the
project's own copies of ../shared/spec/ (`make spec` copies them; never edited by hand; a test
fails while a copy differs from ../shared/spec/ where that folder exists). ONSLEW_SPEC and
ONSLEW_BRIEF name other copies. The pipe reads corners, Liberty limits, gates, targets and the
list of deliverables from them; nothing here retypes their numbers.

    spec()            SPEC.yaml, as a dict (read once)
    corners()         {corner: {models, vdd, temp_c, rc, rcx_rules}} in the file's order
    liberty_limits()  the `liberty:` section
    gate(name)        one entry of `gates:`
    brief()           BRIEF.yaml, as a dict of releases
    brief_items()     every item of the brief, each {id, kind, what, release, ...}
    copy_from_shared()  spec/ rewritten from ../shared/spec/ (`make spec`)
    case_dir(name)    ../shared/cases/<name>/, a case with a known answer (ONSLEW_CASES names
                      another folder of cases); read there, never copied
"""
import os
import shutil
import sys
from functools import lru_cache
from pathlib import Path

import yaml

from onslew import ROOT

COPIES = ROOT / "spec"                              # the project's copies
SHARED = ROOT.parent / "shared" / "spec"            # where they come from
CASES = ROOT.parent / "shared" / "cases"            # cases with known answers (c-*/)
FILES = ("SPEC.yaml", "BRIEF.yaml")
BRIEF_KINDS = ("cell", "lab", "fault", "piece")


class SpecError(RuntimeError):
    pass


def case_dir(name):
    """The folder of one case with a known answer (../shared/cases/<name>/, holding its
    README.md). A missing case is an error, never a pass: the tests that run it fail."""
    d = Path(os.environ.get("ONSLEW_CASES") or CASES) / name
    if not (d / "README.md").is_file():
        raise SpecError(f"nocase: {d} is missing (the cases with known answers lie in "
                        f"../shared/cases/, beside the clone; ONSLEW_CASES names another folder)")
    return d


def spec_path():
    return Path(os.environ.get("ONSLEW_SPEC") or COPIES / "SPEC.yaml")


def brief_path():
    return Path(os.environ.get("ONSLEW_BRIEF") or COPIES / "BRIEF.yaml")


def _yaml(p, what):
    if not p.exists():
        raise SpecError(f"nospec: {p} does not exist (the project reads its {what} from "
                        f"spec/{p.name}, copied from ../shared/spec/ by `make spec`)")
    try:
        return yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"{p}: not YAML: {e}")


@lru_cache(maxsize=None)
def load_spec(path):
    p = Path(path)
    d = _yaml(p, "corners, limits and targets")
    if not isinstance(d, dict):
        raise SpecError(f"{p}: not a mapping")
    for k in ("corners", "liberty", "gates"):
        if k not in d:
            raise SpecError(f"{p}: no `{k}` section")
    return d


def spec():
    return load_spec(str(spec_path()))


def corners():
    out = {}
    for name, c in spec()["corners"].items():
        missing = [k for k in ("models", "vdd", "temp_c", "rc", "rcx_rules") if k not in c]
        if missing:
            raise SpecError(f"{spec_path()}: corner {name} lacks {missing}")
        out[name] = dict(c)
    return out


def _corner_table():
    return {name: {"lib": c["models"], "vdd": float(c["vdd"]), "temp": float(c["temp_c"]),
                   "rc": c["rc"], "rcx_rules": c["rcx_rules"]}
            for name, c in corners().items()}


# {corner: {lib (the model section), vdd, temp, rc, rcx_rules}}, in SPEC.yaml's order (typ
# first); corners are named as the kit's Liberty files name them
CORNERS = _corner_table()


def liberty_limits():
    return dict(spec()["liberty"])


def gate(name):
    g = spec()["gates"]
    if name not in g:
        raise SpecError(f"{spec_path()}: no gate `{name}` (gates: {', '.join(g)})")
    return g[name]


@lru_cache(maxsize=None)
def load_brief(path):
    p = Path(path)
    d = _yaml(p, "list of deliverables")
    if not isinstance(d, dict) or not d:
        raise SpecError(f"{p}: want a mapping of releases, each a list of items")
    seen = set()
    for rel, items in d.items():
        if not isinstance(items, list):
            raise SpecError(f"{p}: release `{rel}` is not a list of items")
        for i, it in enumerate(items):
            where = f"{p}: {rel} item {i + 1}"
            if not isinstance(it, dict) or not all(k in it for k in ("id", "kind", "what")):
                raise SpecError(f"{where}: want a mapping with id, kind and what, got {it!r}")
            if it["kind"] not in BRIEF_KINDS:
                raise SpecError(f"{where}: unknown kind `{it['kind']}` (known: {', '.join(BRIEF_KINDS)})")
            if it["kind"] == "piece" and "built_when" not in it:
                raise SpecError(f"{where}: a piece says `built_when`")
            if it["id"] in seen:
                raise SpecError(f"{where}: id `{it['id']}` twice")
            seen.add(it["id"])
    return d


def brief():
    return load_brief(str(brief_path()))


def brief_items(kind=None):
    """Every item of the brief in the file's order, each with its `release`; of one kind if given."""
    out = [dict(it, release=rel) for rel, items in brief().items() for it in items]
    return [it for it in out if kind is None or it["kind"] == kind]


def copy_differences(copies=COPIES, shared=SHARED):
    """[file name] of spec/ that differ from ../shared/spec/ (missing on either side counts);
    [] where ../shared/spec/ does not exist (a clone that stands alone reads its copies)."""
    if not Path(shared).is_dir():
        return []
    return [f for f in FILES
            if not (Path(copies) / f).exists() or not (Path(shared) / f).exists()
            or (Path(copies) / f).read_bytes() != (Path(shared) / f).read_bytes()]


def copy_from_shared(copies=COPIES, shared=SHARED):
    """Copy ../shared/spec/{SPEC,BRIEF}.yaml into spec/ (`make spec`). Returns the files copied."""
    if not Path(shared).is_dir():
        raise SpecError(f"nospec: {shared} does not exist (spec/ is copied from ../shared/spec/)")
    Path(copies).mkdir(exist_ok=True)
    out = []
    for f in FILES:
        src = Path(shared) / f
        if not src.exists():
            raise SpecError(f"nospec: {src} does not exist")
        shutil.copyfile(src, Path(copies) / f)
        out.append(Path(copies) / f)
    return out


if __name__ == "__main__":
    try:
        for p in copy_from_shared():
            print(f"spec: {p.relative_to(ROOT)} copied from {SHARED}")
    except SpecError as e:
        print(f"spec: {e}", file=sys.stderr)
        sys.exit(2)
