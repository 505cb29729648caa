"""ngspice sessions (onslew.spice.session): the decks of one work item run in one ngspice
process, the circuit altered between runs. The numbers must be a batch run's, and a failing
deck must fail the same way. About 4 CPU-s (a dozen short runs of the chain cell's hand CDL).

(a) The table points of one row (the load and the input waveform altered), the supply altered,
    and the first point again: every measurement equals `ngspice -b` on the same deck, to the
    printed digit; one process serves them all.
(b) A deck whose circuit differs otherwise (an added element) starts a new process, and so
    does a `set` line that differs; a DC value, a PWL list of another length and a capacitor
    are altered in place.
(c) A planted bad point in a session (a measurement that cannot trigger) raises ToolError as
    the lone run does, and the points after it in the same session still give the batch
    numbers; a circuit that does not load (an unknown model) fails as the lone run fails.
(d) One thread, as batch runs: a session's ngspice process has one; the same circuit named on
    ngspice's command line ran on two (shown here, so that the count is seen to bite).
"""
import re

import pytest

from onslew import charlib, spice
from onslew.cells import chain_cell
from onslew.drc import ToolError
from onslew.netlist import cdl_path, cdl_to_spice
from onslew.runs import run_dir

CORNER = next(iter(spice.CORNERS))
NAMES = ("delay1", "slew1", "qin1", "qmid1", "qvdd1", "vend1", "delay2", "slew2", "qvdd2", "vend2")


@pytest.fixture(scope="module")
def decks():
    cell = chain_cell()
    d = run_dir("test_spice", "netlist")
    nl = cdl_to_spice(cdl_path(cell), d / f"{cell}.spice")
    conv = charlib.conventions(CORNER)
    out = []
    for j in (0, 3, 6):
        text, _ = charlib.point_deck(cell, str(nl), CORNER, conv["index_1"][2], conv["index_2"][j], conv)
        out.append(text)
    vdd = spice.CORNERS[CORNER]["vdd"]
    lower = out[0].replace(f"VDD vdd 0 {vdd}\n", f"VDD vdd 0 {0.95 * vdd:.6g}\n")
    assert lower != out[0]
    return out + [lower, out[0]]


def numbers(log):
    return {n: re.search(rf"^\s*{n}\s*=\s*(\S+)", log, re.M).group(1) for n in NAMES}


def test_session_numbers_equal_batch(decks):
    batch = [numbers(spice.ngspice(t, run_dir("test_spice", f"batch_{k}"), "p")) for k, t in enumerate(decks)]
    with spice.session() as s:
        sess = [numbers(spice.ngspice(t, run_dir("test_spice", f"sess_{k}"), "p")) for k, t in enumerate(decks)]
        assert s.starts == 1, "a row of points and a supply change are alters of one circuit"
    assert sess == batch
    assert len({tuple(b.values()) for b in batch}) == len(decks) - 1      # the points differ


def test_one_thread(decks, tmp_path):
    """A session's ngspice runs on one thread, as a batch run does; named on the command line,
    the circuit ran on two (the check bites: it counts the threads of that process too)."""
    import shutil
    import subprocess
    import time
    from onslew.kit import env, kit_path, tool
    with spice.session() as s:
        spice.ngspice(decks[0], run_dir("test_spice", "threads"), "p")
        assert s.threads() == 1
    circuit, control = spice.split_deck(decks[0])
    (tmp_path / "c.sp").write_text("\n".join(circuit) + "\n.end\n")
    shutil.copy(kit_path("libs.tech/ngspice/.spiceinit"), tmp_path / ".spiceinit")
    tran = next(ln for ln in control if ln.startswith("tran"))
    p = subprocess.Popen([tool("ngspice"), "-p", "c.sp"], cwd=tmp_path, env=env(), text=True,
                         stdin=subprocess.PIPE, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        p.stdin.write(f"{tran}\necho done\n")
        p.stdin.flush()
        counts = []
        for _ in range(40):                  # a bounded number of looks, not a time limit
            time.sleep(0.05)
            counts.append(int(open(f"/proc/{p.pid}/status").read().split("Threads:")[1].split()[0]))
        assert max(counts) == 2, counts
    finally:
        p.stdin.close()
        p.wait()


def test_what_is_altered_and_what_restarts(decks):
    a = decks[0]
    shape, vals = spice._shape(spice.split_deck(a)[0])
    kinds = sorted(k for k, _ in vals.values())
    assert kinds == ["c", "dc", "pwl"], vals
    longer = re.sub(r"PWL\((\S+ \S+)", r"PWL(\1 0.000001n 0", a, count=1)
    assert spice._shape(spice.split_deck(longer)[0])[0] != shape          # another PWL length
    extra = a.replace(".control", "Rextra vdd 0 1e9\n.control", 1)
    setl = a.replace(".control", ".control\nset wr_vecnames", 1)
    with spice.session() as s:
        spice.ngspice(a, run_dir("test_spice", "r0"), "p")
        spice.ngspice(extra, run_dir("test_spice", "r1"), "p")
        assert s.starts == 2
        spice.ngspice(setl, run_dir("test_spice", "r2"), "p")
        assert s.starts == 3
        spice.ngspice(a, run_dir("test_spice", "r3"), "p")
        assert s.starts == 4
        spice.ngspice(longer, run_dir("test_spice", "r4"), "p")
        assert s.starts == 5


def test_bad_point_fails_as_alone(decks):
    good = decks[1]
    bad = good.replace("meas tran delay1 trig v(a)", "meas tran delay1 trig v(nosuchnode)", 1)
    assert bad != good
    with pytest.raises(ToolError):
        spice.ngspice(bad, run_dir("test_spice", "bad_alone"), "p")
    ref = numbers(spice.ngspice(decks[2], run_dir("test_spice", "after_alone"), "p"))
    with spice.session():
        spice.ngspice(decks[0], run_dir("test_spice", "bad_s0"), "p")
        with pytest.raises(ToolError):
            spice.ngspice(bad, run_dir("test_spice", "bad_s1"), "p")
        assert numbers(spice.ngspice(decks[2], run_dir("test_spice", "bad_s2"), "p")) == ref
    broken = decks[0].replace(f"XDUT", "XDUT", 1).replace(".include", "Mbad a 0 0 0 nosuchmodel\n.include", 1)
    with pytest.raises(ToolError):
        spice.ngspice(broken, run_dir("test_spice", "broken_alone"), "p")
    with spice.session():
        with pytest.raises(ToolError):
            spice.ngspice(broken, run_dir("test_spice", "broken_s"), "p")
