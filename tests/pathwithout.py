"""The programs a test runs: PATH without one program (the c-tool-exit case: a grader or the
checker with one tool missing), and the tool runs of a stretch of a test counted apart.

    path_without(name, tmp_dir)     PATH as os.environ has it, but every folder of it that holds
                                    an executable `name` replaced by a folder (under tmp_dir) of
                                    links to all its other entries, in the same place: every other
                                    program is found where it was (klayout, iverilog and vvp lie in
                                    several PATH folders here: /usr/local/bin, /usr/bin, /bin).
                                    A name that is not on PATH to begin with is an error: a test
                                    "without" it would show nothing.
    tallied(path)                   with-block: ONSLEW_TALLY names `path` (emptied first) for this
                                    process and the children it starts (onslew.tools.runs.tally);
                                    afterwards its lines are added to the file ONSLEW_TALLY named
                                    before (CI's counts per stage stay whole), which is restored.

Run a child Python with sys.executable (`python3` on PATH is a pyenv shim here)."""
import os
import shutil
from contextlib import contextmanager
from pathlib import Path


def path_without(name, tmp_dir):
    dirs = os.environ["PATH"].split(os.pathsep)
    out, replaced = [], 0
    for k, d in enumerate(dirs):
        p = Path(d) / name if d else None
        if p is None or not (p.is_file() and os.access(p, os.X_OK)):
            out.append(d)
            continue
        new = Path(tmp_dir) / f"path_without_{name}" / f"{k}_{Path(d).name or 'root'}"
        if not new.is_dir():
            new.mkdir(parents=True)
            for e in sorted(os.listdir(d)):
                if e != name:
                    os.symlink(Path(d) / e, new / e)
        out.append(str(new))
        replaced += 1
    if not replaced:
        raise AssertionError(f"{name} is not on PATH: nothing to take away")
    path = os.pathsep.join(out)
    if shutil.which(name, path=path):
        raise AssertionError(f"{name} is still found on {path}: {shutil.which(name, path=path)}")
    return path


@contextmanager
def tallied(path):
    path = Path(path)
    path.write_text("")
    before = os.environ.get("ONSLEW_TALLY")
    os.environ["ONSLEW_TALLY"] = str(path)
    try:
        yield path
    finally:
        if before is None:
            os.environ.pop("ONSLEW_TALLY", None)
        else:
            os.environ["ONSLEW_TALLY"] = before
            lines = path.read_text()
            if lines:
                fd = os.open(before, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
                try:
                    os.write(fd, lines.encode())
                finally:
                    os.close(fd)
