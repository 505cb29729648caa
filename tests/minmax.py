"""The min() and max() calls of onslew/ (outside onslew/layout/, whose min and max are geometry
that the kit's DRC and LVS judge), each named by a site id, and the mutant that puts one in the
other's place: tests/test_minmax_sites.py runs, on a copy of the repository with one site
swapped, the tests tests/cases/minmax_sites.yaml names for it, and they must fail.

A site id is `<path>:<function>:<name>#<k>`: the k-th call (source order, from 1) of the
builtin `name` (min or max) in that function (`outer.inner` for a nested one; `<module>` at
module level). A site moves with its function, not with its line.
"""
import ast
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from onslew.pdk.spec import CASES  # noqa: E402  (the cases beside this clone, not the copy)
PACKAGE = "onslew"
SKIP_DIRS = ("layout",)
NAMES = ("min", "max")
SWAP = {"min": "max", "max": "min"}
COPY_IGNORE = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache", "*.pyc")


def scan(root=ROOT):
    """{site id: (relative path, line, column, name)} of every min()/max() call."""
    out = {}
    for p in sorted((Path(root) / PACKAGE).rglob("*.py")):
        rel = p.relative_to(root)
        if any(d in rel.parts for d in SKIP_DIRS):
            continue
        calls = {}

        def walk(node, fn):
            for ch in ast.iter_child_nodes(node):
                f = fn
                if isinstance(ch, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                    f = ch.name if fn == "<module>" else f"{fn}.{ch.name}"
                if isinstance(ch, ast.Call) and isinstance(ch.func, ast.Name) and ch.func.id in NAMES:
                    calls.setdefault((fn, ch.func.id), []).append((ch.func.lineno, ch.func.col_offset))
                walk(ch, f)
        walk(ast.parse(p.read_text(), str(p)), "<module>")
        for (fn, name), where in calls.items():
            for k, (line, col) in enumerate(sorted(where), 1):
                out[f"{rel}:{fn}:{name}#{k}"] = (str(rel), line, col, name)
    return out


def mutated(text, line, col, name):
    """The source text with the call of `name` at (line, col) calling the other builtin."""
    lines = text.splitlines(keepends=True)
    ln = lines[line - 1]
    if ln[col:col + len(name)] != name:
        raise ValueError(f"line {line} col {col} holds {ln[col:col + 3]!r}, not {name!r}")
    lines[line - 1] = ln[:col] + SWAP[name] + ln[col + len(name):]
    return "".join(lines)


def make_copy(dest, root=ROOT):
    """A copy of the repository's files (no build/, no .git) at dest; returns dest."""
    shutil.copytree(root, dest, ignore=COPY_IGNORE)
    return Path(dest)


def run_tests(copy, tests, timeout_s=None):
    """pytest on `tests` (node ids) in the copy, kitfree tests only; (exit code, output)."""
    env = {k: v for k, v in os.environ.items()
           if not k.startswith("PYTEST_") and k not in ("ONSLEW_BUILD", "ONSLEW_TEST_BUILD")}
    # one BLAS thread: the import of numpy would otherwise spin a thread per core (half the CPU)
    env.update(PYTHONDONTWRITEBYTECODE="1", PDK=os.environ.get("PDK", "ihp-sg13g2"),
               OPENBLAS_NUM_THREADS="1",
               ONSLEW_CASES=str(Path(os.environ.get("ONSLEW_CASES") or CASES)))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                        "-m", "kitfree", *tests], cwd=copy, env=env, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def run_mutant(copy, site, where, tests):
    """Swap the site in the copy, run its tests, put the file back: (exit code, output)."""
    rel, line, col, name = where
    f = Path(copy) / rel
    orig = f.read_text()
    f.write_text(mutated(orig, line, col, name))
    try:
        return run_tests(copy, tests)
    finally:
        f.write_text(orig)


def main(argv):
    """python3 tests/minmax.py SITE TEST...: the tests on an unmutated copy, then with SITE
    swapped; says whether they pass on the one and fail on the other."""
    import tempfile
    if len(argv) < 2:
        print(main.__doc__)
        return 2
    site, tests = argv[0], argv[1:]
    where = scan().get(site)
    if where is None:
        print(f"minmax: no site {site}; sites: python3 -c 'import tests.minmax'... scan()")
        return 2
    with tempfile.TemporaryDirectory() as d:
        copy = make_copy(Path(d) / "repo")
        rc0, out0 = run_tests(copy, tests)
        rc1, out1 = run_mutant(copy, site, where, tests)
    print(f"unmutated: exit {rc0}: {out0.strip().splitlines()[-1] if out0.strip() else ''}")
    print(f"mutant:    exit {rc1}: {out1.strip().splitlines()[-1] if out1.strip() else ''}")
    good = rc0 == 0 and rc1 == 1
    print(f"minmax: {site}: " + ("held (passes unmutated, fails swapped)" if good else "NOT held"))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
