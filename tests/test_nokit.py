"""A run against a kit it does not know fails and says `nokit`, with what is missing."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def _pytest_with(env_change, tmp_path):
    env = dict(os.environ)
    env.pop("PYTEST_XDIST_WORKER", None)
    for k, v in env_change.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:xdist", "-p", "no:cacheprovider",
                           str(ROOT / "tests" / "test_rules.py")],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("change, says", [
    ({"PDK_ROOT": None}, "PDK_ROOT is not set"),
    ({"PDK_ROOT": "/nonexistent/pdk"}, "/nonexistent/pdk/ihp-sg13g2 does not exist"),
])
def test_missing_kit_fails_and_says_nokit(tmp_path, change, says):
    p = _pytest_with(change, tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode != 0, out
    assert "nokit" in out and says in out, out
    assert " passed" not in out.splitlines()[-1], out


def test_incomplete_kit_names_what_is_missing(tmp_path):
    fake = tmp_path / "pdk" / "ihp-sg13g2"
    (fake / "libs.tech").mkdir(parents=True)
    p = _pytest_with({"PDK_ROOT": str(tmp_path / "pdk")}, tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode != 0 and "nokit" in out and "run_drc.py" in out, out
