"""The library: every folder cells/<cell>/ that holds a cell.yaml, and what that file says.

Nothing else in the pipe names a cell: it asks this module (schema: cells/README.md).

    names()              every library cell, sorted
    desc(cell)           the validated cell.yaml as a dict (a clear error naming the file if not)
    kind(cell)           'combinational' | 'sequential' | 'tie' | 'physical'
    of_kind(kind)        the cells of that kind, sorted
    tap()                the one physical cell of role tap (every tapless cell is checked between two)
    fillers()            the physical cells of role filler
    signal_cells()       the cells with signal pins (combinational and sequential)
    view_order()         the order of the cells in lib/ views (LEF, Verilog)
    damage(cell)         the cell's planted faults (cell.yaml `damage:`), each a dict
                         {what, caught_by, args, target, brief, fails_at}: brief the id of the
                         fault of spec/BRIEF.yaml the entry builds, None when it names none;
                         fails_at the corners (of SPEC.yaml, in its order) where a step that runs
                         at every corner (PER_CORNER) must fail, every corner when not given: at
                         the others it must pass (for a Liberty fault, the corners whose Liberty
                         is damaged)
    window_ns(cell)      the cell's stated extra wait after an input edge (liberty: window_ns)
    chain_cell(widths)   the block's chain cell: the combinational cell whose Liberty function is
                         "!A", the smallest if several
    check_library()      every cell.yaml validated, and exactly one tap

`Library(root)` does the same for another cells folder (the tests plant bad files in one).
"""
import inspect
from pathlib import Path

import yaml

from onslew.library import damage as D
from onslew.library.loader import CELLS, load
from onslew.pdk.spec import brief_items, brief_path, CORNERS

KINDS = ("combinational", "sequential", "tie", "physical")
ROLES = ("tap", "filler")
STEPS = ("drc", "lvs", "sim", "check", "lef", "delay", "pins", "arc")
PER_CORNER = ("sim", "arc")  # the steps run at every corner: a damage entry's fails_at says where
BRIEF_KIND = "fault"        # a damage entry's `brief:` names an item of this kind of spec/BRIEF.yaml
COMMON = {"kind": str, "summary": str}
OPTIONAL = {"compare_with": dict, "damage": list}
KIND_KEYS = {
    "combinational": {"liberty": dict},
    "physical": {"role": str, "lef_class": str, "liberty": dict},
    "sequential": {"clock": str, "data": str, "output": str, "inverted": bool, "nets": list,
                   "liberty": dict},
    "tie": {"outputs": dict, "dc": dict, "liberty": dict},
}
LIBERTY_KEYS = {"combinational": ("footprint", "function", "sense"),
                "physical": ("footprint", "attrs"),
                "sequential": ("footprint",),
                "tie": ("footprint",)}
DC_KEYS = ("current_ua", "tolerance_pct")      # a tie cell's stated DC test (cells/README.md)
COMPARE_KEYS = {"sequential": ("output", "ties")}
KIND_OPTIONAL = {"combinational": {"balance": dict,       # {within_pct} (cells/README.md)
                                   "delay_cell": bool}}   # the delay cells' acceptance test
CHAIN_FUNCTION = "!A"


class CellError(ValueError):
    """A cell.yaml that does not follow cells/README.md, or a library without its one tap."""


class Library:
    def __init__(self, root):
        self.root = Path(root)
        self._desc = {}

    # -- what is there ---------------------------------------------------------------------
    def names(self):
        return sorted(p.parent.name for p in self.root.glob("*/cell.yaml"))

    def yaml_path(self, cell):
        return self.root / cell / "cell.yaml"

    def desc(self, cell):
        if cell not in self._desc:
            self._desc[cell] = self._read(cell)
        return self._desc[cell]

    def _read(self, cell):
        p = self.yaml_path(cell)
        if not p.exists():
            raise CellError(f"{cell} is not a library cell: no {p} "
                            f"(library: {', '.join(self.names()) or 'empty'})")
        try:
            d = yaml.safe_load(p.read_text())
        except yaml.YAMLError as e:
            raise CellError(f"{p}: not YAML: {e}")
        if not isinstance(d, dict):
            raise CellError(f"{p}: want a mapping of keys (cells/README.md), got {type(d).__name__}")
        for k, t in COMMON.items():
            if k not in d:
                raise CellError(f"{p}: missing key `{k}`")
            if not isinstance(d[k], t):
                raise CellError(f"{p}: `{k}` must be a {t.__name__}")
        kind = d["kind"]
        if kind not in KINDS:
            raise CellError(f"{p}: unknown kind `{kind}` (known: {', '.join(KINDS)})")
        for k, t in KIND_KEYS[kind].items():
            if k not in d:
                raise CellError(f"{p}: a {kind} cell needs the key `{k}`")
            if not isinstance(d[k], t):
                raise CellError(f"{p}: `{k}` must be a {t.__name__}")
        allowed = set(COMMON) | set(OPTIONAL) | set(KIND_KEYS[kind]) | set(KIND_OPTIONAL.get(kind, {}))
        extra = sorted(set(d) - allowed)
        if extra:
            raise CellError(f"{p}: unknown key(s) {', '.join(extra)} for a {kind} cell "
                            f"(allowed: {', '.join(sorted(allowed))})")
        for k in LIBERTY_KEYS.get(kind, ()):
            if k not in d["liberty"]:
                raise CellError(f"{p}: a {kind} cell needs `liberty: {{{k}: ...}}`")
        if kind == "physical":
            if d["role"] not in ROLES:
                raise CellError(f"{p}: unknown role `{d['role']}` (known: {', '.join(ROLES)})")
            if not isinstance(d["liberty"]["attrs"], dict):
                raise CellError(f"{p}: `liberty: attrs` must be a mapping")
        if kind == "tie":
            outs = d["outputs"]
            if not outs or any(v not in (0, 1) or isinstance(v, bool) for v in outs.values()):
                raise CellError(f"{p}: `outputs` maps each output pin to its constant, 0 or 1 "
                                f"(got {outs})")
            for k in DC_KEYS:
                v = d["dc"].get(k)
                if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
                    raise CellError(f"{p}: a tie cell needs `dc: {{{k}: <a positive number>}}` "
                                    f"(got {v!r})")
            extra_dc = sorted(set(d["dc"]) - set(DC_KEYS))
            if extra_dc:
                raise CellError(f"{p}: unknown key(s) {', '.join(extra_dc)} in `dc` "
                                f"(allowed: {', '.join(DC_KEYS)})")
        if kind == "sequential" and not all(isinstance(n, str) for n in d["nets"]):
            raise CellError(f"{p}: `nets` must be a list of net names")
        if kind == "combinational" and "window_ns" in d["liberty"]:
            v = d["liberty"]["window_ns"]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
                raise CellError(f"{p}: `liberty: window_ns` must be a positive number (ns), got {v!r}")
        if "delay_cell" in d and not isinstance(d["delay_cell"], bool):
            raise CellError(f"{p}: `delay_cell` is true or false")
        if "balance" in d:
            v = d["balance"].get("within_pct")
            if set(d["balance"]) != {"within_pct"} or isinstance(v, bool) \
                    or not isinstance(v, (int, float)) or v <= 0:
                raise CellError(f"{p}: `balance` is {{within_pct: <a positive number>}}, got {d['balance']}")
        for k, t in OPTIONAL.items():
            if k in d and not isinstance(d[k], t):
                raise CellError(f"{p}: `{k}` must be a {'mapping' if t is dict else 'list'}")
        if "compare_with" in d:
            for k in ("cell",) + COMPARE_KEYS.get(kind, ()):
                if k not in d["compare_with"]:
                    raise CellError(f"{p}: `compare_with` of a {kind} cell needs `{k}`")
        d = dict(d)
        d["damage"] = [self._damage_entry(p, i, e) for i, e in enumerate(d.get("damage") or [])]
        return d

    @staticmethod
    def _damage_entry(p, i, e):
        where = f"{p}: damage entry {i + 1}"
        if not isinstance(e, dict) or "what" not in e or "caught_by" not in e:
            raise CellError(f"{where}: want a mapping with `what` and `caught_by`, got {e!r}")
        what = e["what"]
        if what not in D.FAULTS:
            raise CellError(f"{where}: `{what}` is not a fault of onslew.library.damage "
                            f"(known: {', '.join(sorted(D.FAULTS))})")
        fn, target = D.FAULTS[what]
        steps = e["caught_by"]
        if not isinstance(steps, list) or not steps:
            raise CellError(f"{where}: `caught_by` must be a non-empty list of steps ({', '.join(STEPS)})")
        bad = [s for s in steps if s not in STEPS]
        if bad:
            raise CellError(f"{where}: unknown step(s) {bad} in `caught_by` (known: {', '.join(STEPS)})")
        can = D.STEPS_FOR[target]
        wrong = [s for s in steps if s not in can]
        if wrong:
            raise CellError(f"{where}: a {target} fault cannot be caught by {wrong} "
                            f"(steps that read the {target}: {', '.join(can)})")
        brief = e.get("brief")
        if "brief" in e:
            ids = [it["id"] for it in brief_items(BRIEF_KIND)]
            if brief not in ids:
                other = [it["kind"] for it in brief_items() if it["id"] == brief]
                raise CellError(f"{where}: `brief: {brief}` is not a {BRIEF_KIND} of {brief_path()}"
                                + (f" (it is a {other[0]})" if other else "")
                                + f"; its {BRIEF_KIND} ids: {', '.join(ids) or 'none'}")
        fails_at = e.get("fails_at", list(CORNERS))
        if "fails_at" in e:
            if not isinstance(fails_at, list) or not fails_at or len(set(fails_at)) != len(fails_at) \
                    or not set(fails_at) <= set(CORNERS):
                raise CellError(f"{where}: `fails_at` must be a list of distinct corners of SPEC.yaml "
                                f"({', '.join(CORNERS)}), got {fails_at!r}")
            if not set(steps) & set(PER_CORNER):
                raise CellError(f"{where}: `fails_at` names corners, but none of its steps {steps} "
                                f"runs at every corner ({', '.join(PER_CORNER)})")
        args = {k: v for k, v in e.items() if k not in ("what", "caught_by", "brief", "fails_at")}
        params = list(inspect.signature(fn).parameters.values())[D.LEADING[target]:]
        need = [q.name for q in params if q.default is inspect.Parameter.empty]
        known = [q.name for q in params]
        missing = [n for n in need if n not in args]
        unknown = [n for n in args if n not in known]
        if missing or unknown:
            raise CellError(f"{where}: {what} takes {', '.join(known)}; "
                            + (f"missing {missing}" if missing else "")
                            + ("; " if missing and unknown else "")
                            + (f"unknown {unknown}" if unknown else ""))
        return {"what": what, "caught_by": list(steps), "args": args, "target": target,
                "brief": brief, "fails_at": [c for c in CORNERS if c in fails_at]}

    # -- by kind and role ------------------------------------------------------------------
    def kind(self, cell):
        return self.desc(cell)["kind"]

    def of_kind(self, kind):
        if kind not in KINDS:
            raise ValueError(f"unknown kind {kind} (known: {', '.join(KINDS)})")
        return [c for c in self.names() if self.kind(c) == kind]

    def _role(self, role):
        return [c for c in self.of_kind("physical") if self.desc(c)["role"] == role]

    def tap(self):
        taps = self._role("tap")
        if not taps:
            raise CellError(f"no tap cell: no {self.root}/*/cell.yaml has kind physical, role tap "
                            "(every tapless cell is checked between two)")
        if len(taps) > 1:
            raise CellError("two tap cells: " + " and ".join(str(self.yaml_path(c)) for c in taps)
                            + " both have role tap; the library has one")
        return taps[0]

    def fillers(self):
        return self._role("filler")

    def signal_cells(self):
        return [c for c in self.names() if self.kind(c) != "physical"]

    def view_order(self):
        """Combinational cells, the tap, the fillers, sequential cells, then tie cells (each
        group by name): a cell of a new kind joins the end of the views, the others keep their
        text."""
        return (self.of_kind("combinational") + [self.tap()] + self.fillers()
                + self.of_kind("sequential") + self.of_kind("tie"))

    def damage(self, cell):
        return self.desc(cell)["damage"]

    def compared(self, kind="combinational"):
        """Cells of `kind` with a `compare_with` (lib/REPORT.md sets the kit cell beside them)."""
        return [c for c in self.of_kind(kind) if "compare_with" in self.desc(c)]

    def chain_cell(self, widths=None):
        """The combinational cell whose Liberty function is "!A"; the smallest (width x row
        height, widths {cell: um}, built when not given) if several."""
        cands = [c for c in self.of_kind("combinational")
                 if self.desc(c)["liberty"]["function"].replace(" ", "") == CHAIN_FUNCTION]
        if not cands:
            raise CellError(f"no combinational cell with Liberty function \"{CHAIN_FUNCTION}\" in "
                            f"{self.root}: the block's chain needs one")
        if len(cands) == 1:
            return cands[0]
        if widths is None:
            widths = {c: load(c).w for c in cands}
        return min(cands, key=lambda c: (widths[c], c))

    def check_library(self):
        """Validate every cell.yaml and the one tap. Returns the names."""
        for c in self.names():
            self.desc(c)
        self.tap()
        return self.names()


LIB = Library(CELLS)


def names():
    return LIB.names()


def desc(cell):
    return LIB.desc(cell)


def kind(cell):
    return LIB.kind(cell)


def of_kind(k):
    return LIB.of_kind(k)


def tap():
    return LIB.tap()


def fillers():
    return LIB.fillers()


def signal_cells():
    return LIB.signal_cells()


def view_order():
    return LIB.view_order()


def damage(cell):
    return LIB.damage(cell)


def compared(k="combinational"):
    return LIB.compared(k)


def chain_cell(widths=None):
    return LIB.chain_cell(widths)


def window_ns(cell):
    """The cell's stated extra wait after an input edge (cell.yaml `liberty: window_ns`, a delay
    cell's own delay; 0 when not stated): the characterisation and FUNC benches add it."""
    return float((desc(cell).get("liberty") or {}).get("window_ns", 0.0))


def check_library():
    return LIB.check_library()
