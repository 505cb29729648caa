"""What a doc may say of a run or of a test (issue 35), read from its text.

A doc is cut into blocks: a heading, a table row, a list item with its continuation lines, a
paragraph (code fences are skipped). Three rules, each giving plain messages (`problems`):

  figure    a block with a figure of a run (a time in s or min, CPU-s, CPU-min, minutes; a
            count of tests or steps, "N of M"; a count of tool runs such as "ngspice 4772";
            a number said to be measured) names the commit it was measured at (a hash that
            this repository's git resolves to a commit) and the command that gives it (a
            backticked command: `make`, `.ci/run`, `pytest ...`, `python3 -m ...`; a table row
            may take it from the paragraph above its table). A figure that is not a run's
            (a W in um, a delay in ps) is not read by this rule.
  testfile  a block that names a test file (tests/test_x.py, labs/<lab>/test_x.py) names, in
            backticks, a test function of that file that does what the block says; the file
            must exist.
  generated a doc that a command writes whole (GENERATED) is held to that command by a named
            test; the figure rule does not read it, the other two do.
  testname  every backticked test name (`test_x`, or `tests/test_x.py::test_x`) is a test
            function of the test files (of that file, for the second form), so that a test
            renamed or removed breaks the doc that cites it; a block that says a test checks
            something without naming a file names a test function too.

What the rules cannot read: whether the named function does what the sentence says. That was
done by reading each statement against the test's code (issue 35); a renamed or deleted test,
a figure without its commit, a hash that does not resolve and a file that is gone are what the
rules catch from now on.

    python3 tests/docrules.py [FILE.md ...]    prints each problem; exit 1 if any, 0 if none
"""
import ast
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The hand-written docs and the generated ones: every .md git does not ignore but the planted
# ones of this rule set (tests/cases/docs/), which the tests read on purpose, and the copies of
# the specification (spec/, made by `make spec`).
SKIP_DIRS = ("build", ".git", "tests/cases/docs", "spec")

# A doc that a command writes whole, and the test that holds the committed doc to what the
# command writes now: its figures are the command's of this commit, so the figure rule does not
# read it (the test-name rules do).
GENERATED = {
    "RELEASE.md": "tests/test_release.py::test_release_md_is_current",
    "lib/REPORT.md": "tests/test_calibration.py::test_report_renders_from_committed_files",
}

COMMAND_WORDS = ("make", "python3", "pytest", ".ci/run", "bash", "taskset", "time", "git",
                 "ngspice", "openroad", "sta", "magic", "klayout", "iverilog", "HOME=", "CI=",
                 "PDK=", "issues")
TOOLS = r"(?:ngspice|drc|lvs|magic|openroad|sta|iverilog|vvp)"
FIGURE = [  # (kind, regex) of a run's figure
    ("time", re.compile(r"\b\d+(?:\.\d+)?\s?(?:s|min|minutes|seconds|hours)\b(?![-/])")),
    ("time", re.compile(r"\b\d+(?:\.\d+)?\s?CPU-(?:s|min)\b")),
    ("count", re.compile(r"\b\d+(?:/\d+)? (?:tests|test cases|steps)\b")),
    ("count", re.compile(r"\b\d+ of (?:them|\d+)\b(?! (?:um|nm|ps|ns|%))")),
    ("tool runs", re.compile(rf"\b{TOOLS} \d+\b(?! markers?\b)|\b\d+ {TOOLS} runs\b", re.I)),
    ("measured", re.compile(r"\bmeasured\b[^.;]*?\d", re.I)),
]
HASH = re.compile(r"(?<![\w/.-])([0-9a-f]{7,40})(?![\w/-])")
TEST_FILE = re.compile(r"(?<![\w/])((?:tests|labs/\w+)/test_\w+\.py)")
TICK = re.compile(r"(`+)(.+?)\1", re.S)      # a code span, ``...`` too
NODE = re.compile(r"^(?:((?:tests|labs/\w+)/test_\w+\.py)::)?(test_\w+)$")
CLAIM = re.compile(r"\b(?:a|the|its|one|each|every) tests? (?:that )?(?:fails?|holds?|checks?|"
                   r"shows?|catches|reads?|compares?|runs?|keeps?|refuses?)\b", re.I)


def docs(root=ROOT):
    """Every .md of the repository that git does not ignore (committed or about to be), sorted;
    none found, or git failing, is an error."""
    p = subprocess.run(["git", "-C", str(root), "ls-files", "--cached", "--others",
                        "--exclude-standard", "-z", "--", "*.md"], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"git ls-files failed in {root}: {p.stderr.strip()}")
    out = []
    for rel in sorted(set(filter(None, p.stdout.split("\0")))):
        if any(rel == d or rel.startswith(d + "/") for d in SKIP_DIRS) or not (root / rel).is_file():
            continue
        out.append(root / rel)
    if not out:
        raise RuntimeError(f"no .md file under {root}: nothing to read")
    return out


def blocks(text):
    """[(line number, kind, text, context)] of a doc; context is the paragraph above a table."""
    out, cur, fence, last_para = [], None, False, ""
    lines = text.split("\n")

    def close():
        nonlocal cur, last_para
        if cur:
            out.append((cur[0], cur[1], "\n".join(cur[2]), cur[3]))
            if cur[1] in ("paragraph", "item"):
                last_para = "\n".join(cur[2])
        cur = None

    for n, line in enumerate(lines, 1):
        s = line.strip()
        if s.startswith("```"):
            close()
            fence = not fence
            continue
        if fence:
            continue
        if not s:
            close()
            continue
        if s.startswith("#"):
            close()
            out.append((n, "heading", s, ""))
            last_para = ""                       # a table under a heading takes nothing from above it
            continue
        if s.startswith("|"):
            if cur and cur[1] != "row":
                close()
            close()
            if not re.fullmatch(r"\|[\s|:-]+\|?", s):
                out.append((n, "row", s, last_para))
            continue
        if re.match(r"^\s*(?:[-*]|\d+\.)\s", line):
            close()
            cur = [n, "item", [line], ""]
            continue
        if cur is None:
            cur = [n, "paragraph", [line], ""]
        else:
            cur[2].append(line)
    close()
    return out


def test_functions(root=ROOT):
    """{relative path: {test function names}} of tests/**/test_*.py and labs/**/test_*.py."""
    out = {}
    for base in ("tests", "labs"):
        for p in sorted((root / base).rglob("test_*.py")):
            rel = p.relative_to(root).as_posix()
            if rel.startswith("tests/cases/"):
                continue
            tree = ast.parse(p.read_text(), filename=rel)
            names = set()
            for node in ast.walk(tree):
                if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name.startswith("test"):
                    names.add(node.name)
            out[rel] = names
    if not out:
        raise RuntimeError(f"no test file under {root}/tests or {root}/labs")
    return out


def commits(hashes, root=ROOT):
    """{hash: True if git resolves it to a commit of this repository}; git failing is an error."""
    hashes = sorted(set(hashes))
    if not hashes:
        return {}
    p = subprocess.run(["git", "-C", str(root), "cat-file", "--batch-check"],
                       input="".join(f"{h}^{{commit}}\n" for h in hashes),
                       capture_output=True, text=True)
    lines = p.stdout.splitlines()
    if p.returncode != 0 or len(lines) != len(hashes):
        raise RuntimeError(f"git cat-file could not read the hashes: {p.stderr.strip() or p.stdout[-300:]}")
    return {h: not (line.endswith(" missing") or " ambiguous" in line) for h, line in zip(hashes, lines)}


def _commands(text):
    return [t for t in _ticks(text) if t.split()[0].startswith(COMMAND_WORDS)] if text else []


def _ticks(text):
    return [m.group(2).strip() for m in TICK.finditer(text) if m.group(2).strip()]


def problems(path, text=None, root=ROOT, tests=None):
    """[message] of one doc: each rule's finding with file and line."""
    p = Path(path)
    rel = p.relative_to(root).as_posix() if p.is_absolute() and p.is_relative_to(root) else str(path)
    if text is None:
        text = Path(path).read_bytes().decode("utf-8")          # not UTF-8: an error, not a pass
    tests = test_functions(root) if tests is None else tests
    every = set().union(*tests.values())
    out, figs_at = [], []       # figs_at: (where, what, hashes, has a command) of each figure block
    for line, kind, body, context in blocks(text):
        where = f"{rel}:{line}"
        named = set()
        for t in _ticks(body):
            m = NODE.match(t)
            if not m:
                continue
            f, name = m.groups()
            if f and name not in tests.get(f, set()):
                out.append(f"{where}: `{t}` is not a test function of {f}")
            elif not f and name not in every:
                out.append(f"{where}: `{name}` is no test function of tests/ or labs/")
            named.add((f, name))
        for f in sorted(set(TEST_FILE.findall(body))):
            if f not in tests:
                out.append(f"{where}: names {f}, which does not exist")
            elif not any(n in tests[f] and g in (None, f) for g, n in named):
                out.append(f"{where}: names {f} but no test function of it (`test_...`)")
        claim = CLAIM.search(body)
        if claim and not named and not TEST_FILE.search(body):
            out.append(f"{where}: says a test does something ({claim.group(0)!r}) but names no test function")
        figs = [(k, m.group(0)) for k, rx in FIGURE for m in rx.finditer(body)]
        if figs and rel not in GENERATED:
            hs = [h for h in HASH.findall(body) if re.search(r"[a-f]", h) and re.search(r"\d", h)]
            cmds = _commands(body) or (_commands(context) if kind == "row" else [])
            figs_at.append((where, ", ".join(f"{k} {v!r}" for k, v in figs[:3]), hs, bool(cmds)))
    known = commits([h for _, _, hs, _ in figs_at for h in hs], root)
    for where, what, hs, has_cmd in figs_at:
        bad = [h for h in hs if not known[h]]
        if bad:
            out.append(f"{where}: {', '.join(bad)} is no commit of this repository ({what})")
        if len(bad) == len(hs):
            out.append(f"{where}: a figure of a run without the commit it was measured at ({what})")
        if not has_cmd:
            out.append(f"{where}: a figure of a run without the command that gives it ({what})")
    return sorted(out, key=lambda m: int(m.split(":")[1]))


def main(argv):
    paths = [Path(a).resolve() for a in argv] or docs()
    tests = test_functions()
    out = [p for path in paths for p in problems(path, tests=tests)]
    print("\n".join(out) or f"docrules: {len(paths)} docs, no problem")
    return 1 if out else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
