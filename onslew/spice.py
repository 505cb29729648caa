"""ngspice runs: one folder per run, the kit's .spiceinit beside the deck, one thread.

Corners are named as the kit's Liberty files name them and come from ../shared/spec/SPEC.yaml
(onslew.spec): model section, supply, temperature and RC corner for each (the kit's corner
section sets neither voltage nor temperature). CORNERS keeps SPEC.yaml's order (typ first).

"Timestep too small" at a quiet stretch of a run is decided by the step history alone (the
same deck aborts every time, a copy whose stop time differs by a few ps does not; seen on the
kit's inverter schematic at 0.3 pF and on the Magic R+C netlists). ngspice() therefore retries
such a run a fixed number of times (RETRIES), each time with the stop time of its `tran` line
moved RETRY_SHIFT_NS later; measurements never read past the original stop time.

Sessions (issue 19: the kit's model library takes about 0.12 CPU-s to parse, more than a short
transient): inside `with session():` every ngspice() call of this process goes to one ngspice
in pipe mode (`ngspice -p`) instead of a new `ngspice -b`. A deck whose circuit (the lines
before `.control`) differs from the loaded one only in the values of top-level voltage
sources (PWL lists, DC values) and capacitors is run on the loaded circuit after `alter`
commands; any other circuit, a `set` line that differs, or a run that reported an error starts
a fresh process with the new circuit (so a run right after a load is exactly a batch run).
Every run still writes its deck (`name.sp`, runnable alone with `ngspice -b`) and its log to
its own folder; the log holds what ngspice printed for that run. The same decks, the same
.meas and wrdata output, the same numbers: tests/test_spice.py shows them equal a batch run's to
the printed digit, and the Liberty characterised in sessions equals the one of batch runs byte
for byte. One thread, as in batch runs: ngspice reads num_threads when it creates a circuit, so
a session sets it and then sources the circuit (a circuit named on the command line ran on two
threads, whose sums came in varying order: a figure moved in its sixth digit from run to run).
"""
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

from .drc import ToolError
from .kit import env, kit_path, tool
from .runs import run

def _corners():
    from .spec import corners
    return {name: {"lib": c["models"], "vdd": float(c["vdd"]), "temp": float(c["temp_c"]),
                   "rc": c["rc"], "rcx_rules": c["rcx_rules"]}
            for name, c in corners().items()}


CORNERS = _corners()
RUNS = 0             # ngspice runs started by this process (onslew.charlib counts simulations)
RETRIES = 4
RETRY_SHIFT_NS = 0.0371
TSTEP_MAX = "2p"     # 2 ps maximum step (KIT-FACTS: as accurate as 0.2 ps, no 'timestep too small')


def header(corner):
    c = CORNERS[corner]
    return (f".lib cornerMOSlv.lib {c['lib']}\n"
            f".temp {c['temp']:g}\n"
            f".param vdd={c['vdd']}\n")


def ngspice(deck_text, d, name="deck", retries=None):
    """Write deck_text to d/name.sp, run ngspice -b there (or in this process's session, see
    session()). Returns the log text.
    The deck must hold its own .control block; `set num_threads=1` is added to it."""
    global RUNS
    RUNS += 1
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_path("libs.tech/ngspice/.spiceinit"), d / ".spiceinit")
    if ".control" not in deck_text:
        raise ValueError("deck has no .control block")
    deck_text = deck_text.replace(".control", ".control\nset num_threads=1", 1)
    shiftable = _shift_stop(deck_text, RETRY_SHIFT_NS) != deck_text     # it has a tran line
    for k in range((RETRIES if retries is None else retries) + 1):
        text_k = _shift_stop(deck_text, k * RETRY_SHIFT_NS) if k else deck_text
        (d / f"{name}.sp").write_text(text_k)
        if _SESSION.get("on") and _SESSION.get("pid") == os.getpid():
            rc, text = _SESSION["obj"].run(text_k, d, f"{name}.log")
        else:
            rc, text = run([tool("ngspice"), "-b", f"{name}.sp"], d, f"{name}.log")
        if "Timestep too small" not in text or not shiftable:
            break
    if rc != 0 or failed(text):
        raise ToolError(f"ngspice failed on {d / name}.sp (exit {rc}); see {d / name}.log")
    return text


def failed(text):
    """An ngspice log that reports an error (or a fatal one, or a timestep collapse)."""
    return bool(re.search(r"^(Error|.*fatal)", text, re.M | re.I)) or "Timestep too small" in text


# -- sessions ----------------------------------------------------------------------------------
_SESSION = {}
_ELEM = re.compile(r"^([VvCc]\S*)\s+(\S+)\s+(\S+)\s+(.*)$")
_PWL = re.compile(r"^PWL\((.*)\)$", re.I)
_NUM = re.compile(r"^[-+0-9.eE]+[a-zA-Z]*$")


def split_deck(text):
    """(circuit lines, control lines) of a deck: the lines before `.control` (without `.end`)
    and those between `.control` and `.endc`."""
    lines = text.splitlines()
    a = next(i for i, ln in enumerate(lines) if ln.strip().lower() == ".control")
    b = next(i for i, ln in enumerate(lines) if ln.strip().lower() == ".endc")
    return lines[:a], lines[a + 1:b]


def _value(line):
    """(name, 'pwl' | 'dc' | 'c', value text) of a top-level V or C line whose value an alter
    can set, else None."""
    m = _ELEM.match(line.strip())
    if not m:
        return None
    name, rest = m.group(1).lower(), m.group(4).strip()
    if name[0] == "v":
        p = _PWL.match(rest)
        if p and all(_NUM.match(x) for x in p.group(1).split()):
            return name, "pwl", p.group(1).split()
        if _NUM.match(rest):
            return name, "dc", rest
        return None
    return (name, "c", rest) if _NUM.match(rest) else None


def _shape(circuit):
    """The circuit with every alterable value blanked, and {element: (kind, value)}."""
    shape, vals = [], {}
    for ln in circuit:
        if ln.startswith("*"):
            continue                          # comments (the first line is ngspice's title)
        v = _value(ln)
        if v:
            shape.append(f"{v[0]} {v[1]} {'' if v[1] != 'pwl' else len(v[2])} "
                         + " ".join(ln.split()[1:3]))
            vals[v[0]] = (v[1], v[2])
        else:
            shape.append(ln.strip())
    return shape, vals


def _alters(old, new):
    out = []
    for name, (kind, v) in new.items():
        if old.get(name) == (kind, v):
            continue
        if kind == "pwl":
            out.append(f"alter @{name}[pwl] = [ {' '.join(v)} ]")
        elif kind == "dc":
            out.append(f"alter {name} dc = {v}")
        else:
            out.append(f"alter {name} = {v}")
    return out


class Session:
    """One `ngspice -p` process with one circuit loaded (see the module docstring)."""
    _mark = 0

    def __init__(self):
        self.proc, self.shape, self.vals, self.sets = None, None, None, None
        self.starts = 0

    def close(self):
        if self.proc is not None:
            try:
                self.proc.stdin.close()
                self.proc.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
            self.proc = None

    def _start(self, circuit, d):
        from .runs import tally
        self.close()
        (d / "session_circuit.sp").write_text("\n".join(circuit) + "\n.end\n")
        tally("ngspice")
        # one thread: ngspice reads num_threads when it creates the circuit, so it is set before
        # the circuit is sourced (a circuit named on the command line ran on two threads, and
        # the order of their sums moved results in the sixth digit from run to run)
        self.proc = subprocess.Popen([tool("ngspice"), "-p"], cwd=d,
                                     env=env(), stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.starts += 1
        return self._send(["set num_threads=1", "source session_circuit.sp"])

    def threads(self):
        """The threads of the session's ngspice process now (Linux /proc)."""
        status = Path(f"/proc/{self.proc.pid}/status").read_text()
        return int(status.split("Threads:")[1].split()[0])

    def _send(self, lines):
        """Send lines and an echo of a fresh mark; the output up to the mark (None: ngspice ended)."""
        Session._mark += 1
        mark = f"ONSLEW-DONE-{os.getpid()}-{Session._mark}"
        try:
            self.proc.stdin.write("".join(f"{ln}\n" for ln in lines) + f"echo {mark}\n")
            self.proc.stdin.flush()
        except OSError:
            return None
        out = []
        for ln in self.proc.stdout:
            if ln.strip() == mark:
                return "".join(out)
            out.append(ln)
        return None

    def run(self, deck_text, d, log_name):
        """Run one deck in d (its control lines; the circuit loaded or altered). (rc, log)."""
        circuit, control = split_deck(deck_text)
        shape, vals = _shape(circuit)
        sets = [ln.strip() for ln in control if ln.strip().startswith("set ")]
        head = ""
        if self.proc is None or shape != self.shape or sets != self.sets:
            head = self._start(circuit, Path(d))
            if head is None or failed(head):
                self.close()
                (Path(d) / log_name).write_text(head or "ngspice ended while loading")
                return 1, head or "ngspice ended while loading"
            self.shape, self.vals, self.sets = shape, vals, sets
            pre = []
        else:
            from .runs import tally
            tally("ngspice-alter")
            pre = _alters(self.vals, vals)
            self.vals = vals
        text = self._send(["destroy all", "delete all", f"cd {Path(d).resolve()}"] + pre + control)
        rc = 0
        if text is None:
            rc, text = 1, "ngspice ended"
            self.close()
        elif failed(text):
            self.close()                      # the next run starts afresh
        (Path(d) / log_name).write_text(head + text)
        return rc, head + text


@contextmanager
def session():
    """Every ngspice() call of this process inside the block runs in one ngspice session
    (nested blocks share the outer one). Yields the Session (`starts`: processes started)."""
    if _SESSION.get("on") and _SESSION.get("pid") == os.getpid():
        yield _SESSION["obj"]
        return
    s = Session()
    _SESSION.update(on=True, pid=os.getpid(), obj=s)
    try:
        yield s
    finally:
        _SESSION.clear()
        s.close()


_TRAN = re.compile(r"^(\s*tran\s+\S+\s+)([0-9.eE+-]+)(n?)(\b.*)$", re.M)
_STOP = re.compile(r"^(\s*stop\s+when\s+time\s*>\s*)([0-9.eE+-]+)(n?)(.*)$", re.M)


def _shift_stop(text, dt_ns):
    """The deck with the stop time of its tran line (and of a `stop when time >` line) dt_ns
    later."""
    def sub(m):
        v = float(m.group(2)) * (1.0 if m.group(3) else 1e9) + dt_ns
        return f"{m.group(1)}{v:.6f}n{m.group(4)}"
    return _STOP.sub(sub, _TRAN.sub(sub, text))


def meas(text, name):
    """Value of a .meas result `name = value` in an ngspice log."""
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        raise ToolError(f"measurement {name} missing from ngspice output")
    return float(m.group(1))
