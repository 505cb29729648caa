"""A small Liberty reader and the figure-by-figure comparison of two Liberty files.

parse(text) -> Group tree. A Group has .kind ('library', 'cell', 'pin', ...), .args (the words in
its parentheses), .attrs (simple attributes `name : value ;`, in order), .complex (complex
attributes `name (v, ...) ;`, in order) and .groups (sub-groups, in order).

figures(group) flattens a library into {path: float} for every numeric figure that a
characterisation produces: simple numeric attributes (area, capacitance, leakage, ...) and
every entry of every table (values, index_1, index_2, ranges), keyed by a readable path such as
`<cell>/Y/timing(A)/cell_rise[3][2]`.

compare(a, b) reports every figure of `a` that `b` lacks or that differs by more than the
tolerance (relative to the regenerated figure, 1 % by default, or absolute 0.0005 (= 0.5 ps
in ns), whichever is larger; callers pass SPEC.yaml's gate).
"""
import re
from pathlib import Path

_TOKEN = re.compile(r'''
    (?P<ws>\s+|\\\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.|\\\n)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.S | re.X)


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs, self.complex, self.groups = [], [], []

    def attr(self, name, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def cplx(self, name):
        for k, v in self.complex:
            if k == name:
                return v
        return None

    def sub(self, kind, name=None):
        """Sub-groups of a kind (and with first argument `name`, if given)."""
        return [g for g in self.groups
                if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        gs = self.sub(kind, name)
        if len(gs) != 1:
            raise LibertyError(f"{self.kind}({','.join(self.args)}): {len(gs)} groups {kind}({name})")
        return gs[0]

    def __repr__(self):
        return f"<{self.kind} ({', '.join(self.args)})>"


def _tokens(text):
    pos = 0
    line = 1
    out = []
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
        pos = m.end()
        kind = m.lastgroup
        s = m.group()
        if kind not in ("ws", "comment"):
            if kind == "string":
                s = s[1:-1].replace("\\\n", "")
            out.append((kind, s, line))
        line += m.group().count("\n")
    if pos != len(text):
        raise LibertyError(f"line {line}: cannot read {text[pos:pos + 30]!r}")
    return out


def parse(text):
    """Parse Liberty text; returns the top group (normally `library`)."""
    toks = _tokens(text)
    i = 0

    def expect(p):
        nonlocal i
        if i >= len(toks) or toks[i][1] != p or toks[i][0] != "punct":
            got = toks[i] if i < len(toks) else ("eof", "", -1)
            raise LibertyError(f"line {got[2]}: expected {p!r}, got {got[1]!r}")
        i += 1

    def statement(parent):
        nonlocal i
        kind, name, line = toks[i]
        if kind not in ("word", "string"):
            raise LibertyError(f"line {line}: unexpected {name!r}")
        i += 1
        if toks[i][1] == ":":
            i += 1
            val = []
            while toks[i][1] != ";":
                if toks[i][0] == "punct" and toks[i][1] in "{}":
                    raise LibertyError(f"line {toks[i][2]}: missing ';' after {name}")
                val.append(toks[i][1])
                i += 1
            i += 1
            parent.attrs.append((name, " ".join(val)))
            return
        expect("(")
        args = []
        while toks[i][1] != ")":
            if toks[i][1] != ",":
                args.append(toks[i][1])
            i += 1
        i += 1
        if i < len(toks) and toks[i][1] == "{":
            i += 1
            g = Group(name, args)
            while toks[i][1] != "}":
                statement(g)
            i += 1
            parent.groups.append(g)
        else:
            if i < len(toks) and toks[i][1] == ";":
                i += 1
            parent.complex.append((name, args))

    root = Group("<file>", [])
    while i < len(toks):
        statement(root)
    if len(root.groups) != 1:
        raise LibertyError(f"expected one top group, found {len(root.groups)}")
    return root.groups[0]


def fmt(x):
    """A number as the Liberty files, lib/onslew.v and lib/REPORT.md write it: 6 significant
    digits, never "-0"."""
    s = f"{x:.6g}"
    return "0" if s in ("-0", "0") else s


def read(path):
    return parse(Path(path).read_text())


def numbers(s):
    """The list of floats in a Liberty string such as "0.1, 0.2, 0.3"."""
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    """(index_1, index_2, values as a list of rows) of a table group."""
    i1 = numbers(g.cplx("index_1")[0]) if g.cplx("index_1") else []
    i2 = numbers(g.cplx("index_2")[0]) if g.cplx("index_2") else []
    rows = [numbers(r) for r in (g.cplx("values") or [])]
    return i1, i2, rows


def _num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def _label(g):
    if g.kind == "timing" or g.kind == "internal_power":
        return f"{g.kind}({g.attr('related_pin', '').strip()})"
    if g.kind == "leakage_power":
        return f"leakage_power({g.attr('when', '')})"
    return f"{g.kind}({','.join(g.args)})" if g.kind not in ("cell", "pin", "pg_pin") else g.args[0]


def figures(g, prefix=""):
    """{path: value} for every numeric figure under g (cells of a library, by default)."""
    out = {}
    groups = g.sub("cell") if g.kind == "library" else g.groups
    if g.kind != "library":
        for k, v in g.attrs:
            x = _num(v)
            if x is not None:
                out[f"{prefix}{k}"] = x
        for k, args in g.complex:
            vals = []
            for a in args:
                try:
                    vals.append(numbers(a))
                except ValueError:
                    vals = None
                    break
            if vals is None:
                continue
            if k == "values":
                for r, row in enumerate(vals):
                    for c, x in enumerate(row):
                        out[f"{prefix}values[{r}][{c}]"] = x
            else:
                flat = [x for row in vals for x in row]
                for n, x in enumerate(flat):
                    out[f"{prefix}{k}[{n}]"] = x
    counts = {}
    for s in groups:
        lab = _label(s)
        n = counts.get(lab, 0)
        counts[lab] = n + 1
        if n:
            lab = f"{lab}#{n}"
        out.update(figures(s, f"{prefix}{lab}/"))
    return out


REL, ABS = 0.01, 0.0005


def close(a, b, rel=REL, abs_=ABS):
    """a within rel of b (the reference), or within abs_."""
    return abs(a - b) <= max(rel * abs(b), abs_)


def compare(committed, regenerated, rel=REL, abs_=ABS):
    """Compare two Liberty files (paths or parsed groups). Returns a list of
    (path, committed value, regenerated value) for each figure out of tolerance or missing
    (None stands for missing). Empty list: they agree."""
    a = committed if isinstance(committed, Group) else read(committed)
    b = regenerated if isinstance(regenerated, Group) else read(regenerated)
    fa, fb = figures(a), figures(b)
    bad = []
    for k, x in fa.items():
        y = fb.get(k)
        if y is None or not close(x, y, rel, abs_):
            bad.append((k, x, y))
    for k, y in fb.items():
        if k not in fa:
            bad.append((k, None, y))
    return bad


def interp(i1, i2, rows, x1, x2):
    """Bilinear interpolation of a table at (x1, x2), inside the index range."""
    def seg(idx, x):
        for k in range(len(idx) - 1):
            if idx[k] <= x <= idx[k + 1]:
                return k, (x - idx[k]) / (idx[k + 1] - idx[k])
        raise ValueError(f"{x} outside {idx[0]}..{idx[-1]}")
    a, fa = seg(i1, x1)
    b, fb = seg(i2, x2)
    v00, v01 = rows[a][b], rows[a][b + 1]
    v10, v11 = rows[a + 1][b], rows[a + 1][b + 1]
    return (v00 * (1 - fa) * (1 - fb) + v01 * (1 - fa) * fb
            + v10 * fa * (1 - fb) + v11 * fa * fb)
