"""A run against a kit it does not know fails and says `nokit`, with what is missing; so does a
PDK variable that names any kit but ours (onslew.pdk.kit.KIT_NAME), before any step: pytest (through
the kit fixture of conftest.py), `python3 -m onslew.pipeline.check` (exit 3, no verdict line) and
`make check PDK=nokit` on the command line. A shell's own PDK does not reach `make`: the Makefile
exports its own. Unset PDK is our kit.

Tests that need no kit (marked `kitfree`: schemas, parsers, bisection logic, the import graph)
run without it: test_kitfree_tests_run_without_the_kit runs all of them with PDK_ROOT naming an
empty folder, and they pass; the kit fixture still fails the others there.

Cost: each subprocess case takes about a second (a pytest or python start); the `make` cases also
run `make install` (pip, once, until build/.installed is newer than requirements.txt).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from onslew.library.cells import names
from onslew.pdk.kit import KIT_NAME, NoKit, kit_root

ROOT = Path(__file__).resolve().parents[1]
WRONG = "nokit"
REMEDY = f"unset PDK or set PDK={KIT_NAME}"


def _env(change):
    env = dict(os.environ)
    env.pop("PYTEST_XDIST_WORKER", None)
    for k, v in change.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return env


def _pytest_with(env_change, tmp_path):
    env = _env(env_change)
    # the tests of test_rules.py that read the kit (its kitfree ones need none)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:xdist", "-p", "no:cacheprovider",
                           "-m", "not kitfree", str(ROOT / "tests" / "test_rules.py")],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("change, says", [
    ({"PDK_ROOT": None}, "PDK_ROOT is not set"),
    ({"PDK_ROOT": "/nonexistent/pdk"}, "/nonexistent/pdk/ihp-sg13g2 does not exist"),
])
@pytest.mark.kitfree
def test_missing_kit_fails_and_says_nokit(tmp_path, change, says):
    p = _pytest_with(change, tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode != 0, out
    assert "nokit" in out and says in out, out
    assert " passed" not in out.splitlines()[-1], out


@pytest.mark.kitfree
def test_incomplete_kit_names_what_is_missing(tmp_path):
    fake = tmp_path / "pdk" / "ihp-sg13g2"
    (fake / "libs.tech").mkdir(parents=True)
    p = _pytest_with({"PDK_ROOT": str(tmp_path / "pdk")}, tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode != 0 and "nokit" in out and "run_drc.py" in out, out


# -- PDK naming another kit ------------------------------------------------------------------

def _says_wrong_kit(out):
    return "nokit" in out and f"PDK={WRONG}" in out and REMEDY in out


@pytest.mark.parametrize("given", [WRONG, KIT_NAME.upper(), f"{KIT_NAME} ", f"{KIT_NAME}A"])
@pytest.mark.kitfree
def test_kit_root_refuses_another_pdk(monkeypatch, given):
    monkeypatch.setenv("PDK", given)
    with pytest.raises(NoKit) as e:
        kit_root()
    msg = str(e.value)
    assert msg.startswith("nokit: ") and f"PDK={given} " in msg and REMEDY in msg, msg


@pytest.mark.parametrize("given", [None, "", KIT_NAME])
def test_unset_or_our_pdk_is_the_kit(kit, given):
    """In a fresh process, so that nothing this run set (conftest.py) stands in for it."""
    p = subprocess.run([sys.executable, "-c", "from onslew.pdk.kit import kit_root; print(kit_root())"],
                       cwd=ROOT, env=_env({"PDK": given}), capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.strip() == str(kit), p.stdout + p.stderr


@pytest.mark.kitfree
def test_pytest_with_another_pdk_fails_and_says_nokit(tmp_path):
    p = _pytest_with({"PDK": WRONG}, tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode != 0, out
    assert _says_wrong_kit(out), out
    assert " passed" not in out.splitlines()[-1], out


def _not_a_gds(tmp_path):
    """Any file: the kit check comes before the input's (which would say 'not a GDSII stream')."""
    f = tmp_path / "not_a_layout.gds"
    f.write_text("plain text\n")
    return f


@pytest.mark.kitfree
def test_check_with_another_pdk_exits_3_before_any_step(tmp_path):
    cell = names()[0]
    p = subprocess.run([sys.executable, "-m", "onslew.pipeline.check", cell, str(_not_a_gds(tmp_path))],
                       cwd=ROOT, env=_env({"PDK": WRONG}), capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 3, out
    assert _says_wrong_kit(p.stderr), out
    assert "PASS" not in p.stdout and "not a GDSII stream" not in out, out


def _make_check(cell, gds, *args, env_change=None):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    env = _env({"MAKEFLAGS": None, "MAKELEVEL": None, "MFLAGS": None, **(env_change or {})})
    return subprocess.run([make, "--no-print-directory", "check", f"CELL={cell}", f"GDS={gds}", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.kitfree
def test_make_check_with_pdk_on_the_command_line_fails_and_says_nokit(tmp_path):
    p = _make_check(names()[0], _not_a_gds(tmp_path), f"PDK={WRONG}")
    out = p.stdout + p.stderr
    assert p.returncode != 0, out
    assert _says_wrong_kit(out), out
    assert "PASS" not in p.stdout and "not a GDSII stream" not in out, out


def test_make_check_ignores_the_shells_pdk(tmp_path):
    """The shell's PDK=nokit does not reach the checker: it gets past the kit check and stops at
    the input (exit 2, not a GDS), which it could not with PDK=nokit."""
    p = _make_check(names()[0], _not_a_gds(tmp_path), env_change={"PDK": WRONG})
    out = p.stdout + p.stderr
    assert p.returncode != 0 and "not a GDSII stream" in out, out
    assert "nokit:" not in out and REMEDY not in out, out


def test_kitfree_tests_run_without_the_kit(tmp_path):
    """Every test marked kitfree passes where PDK_ROOT holds no kit (and it is a real share of
    the tests: more than a hundred); a test not so marked fails there, saying nokit. Cost: one
    pytest run of the kitfree tests, about a minute of CPU."""
    empty = tmp_path / "nopdk"
    empty.mkdir()
    env = _env({"PDK_ROOT": str(empty), "PDK": KIT_NAME, "ONSLEW_TEST_BUILD": str(tmp_path / "build")})
    # The min/max mutants are left out here (they would cost 2 CPU-min more, serial): each runs
    # kitfree tests that this run runs directly, and their unmutated run is kept.
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-m", "kitfree", "-p", "no:xdist",
                        "-p", "no:cacheprovider", str(ROOT / "tests"), "--deselect",
                        "tests/test_minmax_sites.py::test_swapped_site_fails_its_tests"],   # rootdir-relative
                       cwd=tmp_path, env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    last = [l for l in out.splitlines() if " passed" in l or " failed" in l or " error" in l]
    assert p.returncode == 0, out[-4000:]
    m = re.search(r"(\d+) passed", last[-1])
    assert m and int(m.group(1)) > 100 and "failed" not in last[-1] and "error" not in last[-1], last
    q = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:xdist", "-p", "no:cacheprovider",
                        f"{ROOT / 'tests' / 'test_rules.py'}::test_rules_yaml_regenerates_identically"],
                       cwd=tmp_path, env=env, capture_output=True, text=True)
    assert q.returncode != 0 and "nokit" in q.stdout + q.stderr, q.stdout[-2000:]
