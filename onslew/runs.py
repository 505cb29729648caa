"""Run folders and subprocesses: one folder per run, nothing overwritten, logs kept."""
import itertools
import os
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD
from .kit import env

_count = itertools.count()


def run_dir(kind, name):
    """A fresh folder build/<kind>/<name>; an older one of the same name is moved aside, not lost."""
    d = BUILD / kind / name
    if d.exists():
        old = d.with_name(f"{name}.old")
        if old.exists():
            import shutil
            shutil.rmtree(old)
        d.rename(old)
    d.mkdir(parents=True)
    return d


def run(cmd, cwd, log_name, timeout=None):
    """Run cmd in cwd with the kit's environment, stdout+stderr to cwd/log_name. Returns (rc, text)."""
    cwd = Path(cwd)
    log = cwd / log_name
    t0 = time.time()
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, env=env(), stdout=f, stderr=subprocess.STDOUT,
                           timeout=timeout, text=True)
    text = log.read_text(errors="replace")
    if os.environ.get("ONSLEW_VERBOSE"):
        print(f"  [{time.time() - t0:5.1f}s] {' '.join(map(str, cmd))}", file=sys.stderr)
    return p.returncode, text
