"""Run folders and subprocesses: one folder per run, nothing overwritten, logs kept.

Every tool run through run() is counted: with ONSLEW_TALLY naming a file, one line per run
(its kind: ngspice, drc, lvs, magic, openroad, sta, iverilog, vvp, klayout, or the program's
name) is appended to it (O_APPEND: many processes at once). `.ci/run` and `make` print the
counts per stage (tally_counts); they are the stable figures where times are noisy."""
import itertools
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from onslew import BUILD
from onslew.pdk.kit import env

_count = itertools.count()


class ToolError(RuntimeError):
    """A tool run that failed or said what could not be read."""


def run_dir(kind, name):
    """A fresh folder build/<kind>/<name>; an older one of the same name is moved aside, not lost."""
    d = BUILD / kind / name
    if d.exists():
        old = d.with_name(f"{name}.old")
        if old.exists():
            shutil.rmtree(old)
        d.rename(old)
    d.mkdir(parents=True)
    return d


KINDS = {"run_drc.py": "drc", "run_lvs.py": "lvs"}
# The programs a run of a kind starts beyond its own command: the kit's DRC and LVS scripts (run
# by this Python) start `klayout` themselves (os.popen, check_call).
PROGRAMS = {"drc": ("klayout",), "lvs": ("klayout",)}


def programs(kind):
    """The programs a run of `kind` (a tally's line) needs on PATH: PROGRAMS's, else the kind
    itself (a program's name: ngspice, magic, iverilog, vvp, openroad, sta)."""
    return PROGRAMS.get(kind, (kind,))


def kind_of(cmd):
    """The kind of a tool run: the kit's DRC and LVS scripts by name, else the program's name."""
    for a in cmd[:3]:
        name = Path(str(a)).name
        if name in KINDS:
            return KINDS[name]
    return Path(str(cmd[0])).name


def tally(kind):
    """Count one run of `kind` in the file ONSLEW_TALLY names (nothing when it is unset)."""
    path = os.environ.get("ONSLEW_TALLY")
    if path:
        fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
        try:
            os.write(fd, f"{kind}\n".encode())
        finally:
            os.close(fd)


def tally_counts(path):
    """{kind: runs} of a tally file (empty when it does not exist)."""
    out = {}
    p = Path(path)
    if p.exists():
        for line in p.read_text().split():
            out[line] = out.get(line, 0) + 1
    return dict(sorted(out.items()))


def run(cmd, cwd, log_name, timeout=None, extra_env=None):
    """Run cmd in cwd with the kit's environment (and extra_env's variables), stdout+stderr to
    cwd/log_name. Returns (rc, text)."""
    cwd = Path(cwd)
    log = cwd / log_name
    t0 = time.time()
    tally(kind_of(cmd))
    e = env()
    e.update(extra_env or {})
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, env=e, stdout=f, stderr=subprocess.STDOUT,
                           timeout=timeout, text=True)
    text = log.read_text(errors="replace")
    if os.environ.get("ONSLEW_VERBOSE"):
        print(f"  [{time.time() - t0:5.1f}s] {' '.join(map(str, cmd))}", file=sys.stderr)
    return p.returncode, text
