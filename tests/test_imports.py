"""The house by activity: onslew/ is packages (onslew.PACKAGES, in order), each importing only the
packages before it. Read from the source (every import, those inside functions too), the graph
must hold:

  - every module lives in one of the packages (onslew/__init__.py alone outside them);
  - no import of a later package (an arrow against the order);
  - no circle among the modules (inside a package too);
  - every import of onslew at the top of its file (none inside a function or a class);
  - no private name (_x) of another module used: neither imported nor read as module._x;
  - no module over onslew.MAX_LINES lines;
  - README's "What is here" lists the packages in this order, each with what it may import.

Each check is shown failing on a planted copy of the tree: a module of `pdk` importing
`pipeline`, two modules of `library` importing each other, an import inside a function, a
private name imported, a module one line too long, a module outside the packages. No kit, no
tool: this file runs without the kit (kitfree)."""
import ast
import functools
import re
import shutil

import pytest

from onslew import MAX_LINES, PACKAGES, ROOT

pytestmark = pytest.mark.kitfree


def modules(root):
    """{dotted name: path} of every module under root/onslew."""
    out = {}
    for p in sorted((root / "onslew").rglob("*.py")):
        rel = p.relative_to(root).with_suffix("")
        parts = rel.parts[:-1] if rel.name == "__init__" else rel.parts
        out[".".join(parts)] = p
    return out


def _resolve(name, mods):
    """The module `name` stands for (a module, or a package's __init__), None if not ours."""
    while name and name not in mods:
        name = name.rpartition(".")[0]
    return name or None


@functools.lru_cache(maxsize=None)
def _tree(text):
    return ast.parse(text)


def imports(path, me, mods):
    """[(line, imported module, names, at top, kind)] of one file: every import of onslew."""
    tree = _tree(path.read_text())
    top = {id(n) for n in tree.body}
    pkg = me if path.name == "__init__.py" else me.rpartition(".")[0]
    out = []
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom):
            base = n.module or ""
            if n.level:
                up = pkg.split(".")[:len(pkg.split(".")) - (n.level - 1)]
                base = ".".join(up + ([base] if base else []))
            if not base.split(".")[0] == "onslew":
                continue
            for a in n.names:
                sub = f"{base}.{a.name}"
                target = sub if sub in mods else _resolve(base, mods)
                out.append((n.lineno, target, [] if sub in mods else [a.name], id(n) in top))
        elif isinstance(n, ast.Import):
            for a in n.names:
                if a.name.split(".")[0] == "onslew":
                    out.append((n.lineno, _resolve(a.name, mods), [], id(n) in top))
    return out


def package(mod):
    parts = mod.split(".")
    return parts[1] if len(parts) > 2 else None


def problems(root, packages=PACKAGES, max_lines=MAX_LINES):
    """Every breach of the rules above in the tree at root, as readable lines."""
    mods = modules(root)
    bad, edges = [], {m: set() for m in mods}
    for m, p in mods.items():
        rel = p.relative_to(root)
        if m != "onslew" and not (package(m) in packages or m in {f"onslew.{k}" for k in packages}):
            bad.append(f"{rel}: outside the packages ({', '.join(packages)})")
        n = len(p.read_text().splitlines())
        if n > max_lines:
            bad.append(f"{rel}: {n} lines (at most {max_lines})")
        for line, target, names, at_top in imports(p, m, mods):
            if target is None or target == m:
                continue
            where = f"{rel}:{line}"
            if not at_top:
                bad.append(f"{where}: imports {target} inside a function or class (imports at the top)")
            mine, theirs = package(m), package(target)
            if target != "onslew" and mine in packages and theirs in packages \
                    and packages.index(theirs) > packages.index(mine):
                bad.append(f"{where}: {m} ({mine}) imports {target} ({theirs}): against the order "
                           f"{' -> '.join(packages)}")
            for nm in names:
                if nm.startswith("_") and not nm.startswith("__"):
                    bad.append(f"{where}: imports the private name {nm} of {target}")
            if target != "onslew":
                edges[m].add(target)
        bad += [f"{rel}: reads the private name {x}" for x in private_reads(p, mods)]
    bad += [f"circle: {' -> '.join(c)}" for c in circles(edges)]
    return bad


def private_reads(path, mods):
    """`alias._name` of an imported onslew module, read in this file."""
    tree = _tree(path.read_text())
    aliases = {}
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom) and (n.module or "").startswith("onslew"):
            for a in n.names:
                if f"{n.module}.{a.name}" in mods:
                    aliases[a.asname or a.name] = f"{n.module}.{a.name}"
        elif isinstance(n, ast.Import):
            for a in n.names:
                if a.name.startswith("onslew") and a.asname:
                    aliases[a.asname] = a.name
    out = []
    for n in ast.walk(tree):
        if isinstance(n, ast.Attribute) and isinstance(n.value, ast.Name) and n.value.id in aliases \
                and n.attr.startswith("_") and not n.attr.startswith("__"):
            out.append(f"{aliases[n.value.id]}.{n.attr} (line {n.lineno})")
    return out


def circles(edges):
    """Every circle of the graph, each once, as [a, b, ..., a]."""
    out, seen, state = [], set(), {}

    def visit(u, path):
        state[u] = "open"
        for v in sorted(edges.get(u, ())):
            if state.get(v) == "open":
                c = path[path.index(v):] + [v]
                key = frozenset(c)
                if key not in seen:
                    seen.add(key)
                    out.append(c)
            elif v not in state:
                visit(v, path + [v])
        state[u] = "done"
    for u in sorted(edges):
        if u not in state:
            visit(u, [u])
    return out


# ---------------------------------------------------------------- the tree as it is
def test_the_tree_follows_the_order():
    bad = problems(ROOT)
    assert bad == [], "\n".join(bad)


def test_the_graph_is_read():
    """The reader sees the tree: every package, arrows between packages, none backwards."""
    mods = modules(ROOT)
    assert {package(m) for m in mods} - {None} == set(PACKAGES)
    arrows = {(package(m), package(t)) for m, p in mods.items()
              for _, t, _, _ in imports(p, m, mods) if t and package(t) and package(m)}
    assert ("pipeline", "pdk") in arrows and ("char", "sim") in arrows, arrows


def test_readme_shows_the_packages_in_order():
    text = (ROOT / "README.md").read_text()
    rows = re.findall(r"^\| `onslew\.(\w+)` \| (.*?) \| (.*?) \|$", text, re.M)
    assert [r[0] for r in rows] == list(PACKAGES), rows
    for k, (name, may, _) in enumerate(rows):
        want = ", ".join(f"`{p}`" for p in PACKAGES[:k]) or "nothing but `onslew` (ROOT, BUILD)"
        assert may == want, f"README: onslew.{name} may import {may!r}, the order says {want!r}"


# ---------------------------------------------------------------- planted trees
@pytest.fixture
def tree(tmp_path):
    """A copy of onslew/ (the source alone) to plant modules in."""
    shutil.copytree(ROOT / "onslew", tmp_path / "onslew",
                    ignore=shutil.ignore_patterns("__pycache__"))
    assert problems(tmp_path) == []
    return tmp_path


def plant(tree, rel, text):
    p = tree / "onslew" / rel
    p.write_text(text)
    return p


def test_planted_arrow_against_the_order(tree):
    plant(tree, "pdk/planted.py", "from onslew.pipeline.make import main\n")
    bad = problems(tree)
    assert any("onslew/pdk/planted.py:1" in b and "against the order" in b for b in bad), bad


def test_planted_circle(tree):
    plant(tree, "library/planted_a.py", "from onslew.library import planted_b\n")
    plant(tree, "library/planted_b.py", "from onslew.library.planted_a import x\nx = 1\n")
    bad = problems(tree)
    assert any(b.startswith("circle:") and "onslew.library.planted_a" in b
               and "onslew.library.planted_b" in b for b in bad), bad


def test_planted_circle_through_an_existing_module(tree):
    """cells importing a module that imports cells: the circle names both."""
    cells = tree / "onslew" / "library" / "cells.py"
    cells.write_text(cells.read_text() + "\nfrom onslew.library.planted import y  # noqa: E402\n")
    plant(tree, "library/planted.py", "from onslew.library.cells import names\ny = names\n")
    bad = problems(tree)
    assert any(b.startswith("circle:") and "onslew.library.cells" in b and "planted" in b
               for b in bad), bad


def test_planted_import_inside_a_function(tree):
    plant(tree, "sim/planted.py", "def f():\n    from onslew.pdk.spec import CORNERS\n    return CORNERS\n")
    bad = problems(tree)
    assert any("onslew/sim/planted.py:2" in b and "inside a function" in b for b in bad), bad


def test_planted_private_name(tree):
    plant(tree, "views/planted.py", "from onslew.pdk.spec import _corner_table\n")
    plant(tree, "views/planted2.py", "from onslew.pdk import spec\nx = spec._corner_table\n")
    bad = problems(tree)
    assert any("planted.py:1" in b and "private name _corner_table" in b for b in bad), bad
    assert any("planted2.py" in b and "spec._corner_table" in b for b in bad), bad


def test_planted_long_module(tree):
    plant(tree, "reports/planted.py", "x = 1\n" * (MAX_LINES + 1))
    plant(tree, "reports/planted_ok.py", "x = 1\n" * MAX_LINES)
    bad = problems(tree)
    assert [b for b in bad if "planted" in b] == \
        [f"onslew/reports/planted.py: {MAX_LINES + 1} lines (at most {MAX_LINES})"], bad


def test_planted_module_outside_the_packages(tree):
    plant(tree, "planted.py", "x = 1\n")
    bad = problems(tree)
    assert any("onslew/planted.py: outside the packages" in b for b in bad), bad
