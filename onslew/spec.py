"""The project's targets and conventions: ../shared/spec/SPEC.yaml (ONSLEW_SPEC names another
copy). The pipe reads corners, Liberty limits, gates and targets from it; nothing here retypes
its numbers.

    spec()            the whole file, as a dict (read once)
    corners()         {corner: {models, vdd, temp_c, rc, rcx_rules}} in the file's order
    liberty_limits()  the `liberty:` section
    gate(name)        one entry of `gates:`
"""
import os
from functools import lru_cache
from pathlib import Path

import yaml

from . import ROOT


class SpecError(RuntimeError):
    pass


def spec_path():
    return Path(os.environ.get("ONSLEW_SPEC") or ROOT.parent / "shared" / "spec" / "SPEC.yaml")


@lru_cache(maxsize=None)
def _load(path):
    p = Path(path)
    if not p.exists():
        raise SpecError(f"nospec: {p} does not exist (the project reads its corners, limits and "
                        "targets from ../shared/spec/SPEC.yaml; ONSLEW_SPEC names another copy)")
    d = yaml.safe_load(p.read_text())
    if not isinstance(d, dict):
        raise SpecError(f"{p}: not a mapping")
    for k in ("corners", "liberty", "gates"):
        if k not in d:
            raise SpecError(f"{p}: no `{k}` section")
    return d


def spec():
    return _load(str(spec_path()))


def corners():
    out = {}
    for name, c in spec()["corners"].items():
        missing = [k for k in ("models", "vdd", "temp_c", "rc", "rcx_rules") if k not in c]
        if missing:
            raise SpecError(f"{spec_path()}: corner {name} lacks {missing}")
        out[name] = dict(c)
    return out


def liberty_limits():
    return dict(spec()["liberty"])


def gate(name):
    g = spec()["gates"]
    if name not in g:
        raise SpecError(f"{spec_path()}: no gate `{name}` (gates: {', '.join(g)})")
    return g[name]
