"""The case with a known answer `c-slow-only` (../shared/cases/c-slow-only/, its README says the
input and what must come out): a copy of a register's hand CDL with one device resized, which
its README says fails at one corner and passes at the others. The per-corner function check,
`python3 -m onslew.sim.bykind CELL --drawn-from COPY` (the layout the cell's generator draws
from the copy, between two taps, Magic R+C extracted, then the kind's simulation against the
cell's Verilog model at every corner of SPEC.yaml), must give each corner the verdict the case's
README states: one corner failing while the others pass.

The copy and the verdicts are read from the case folder, never stored here: the README's lines
`- <corner>: PASS|FAIL`, one for each corner of SPEC.yaml (a corner without one, a missing
folder, no copy or several fail). The undamaged twin: the same command on the cell's own hand
CDL passes at every corner (the layout drawn the same way, so the resized device, not the path,
is what fails). Bad input to the command (an unknown cell or corner, a missing file, a cell
whose layout.py does not draw from a CDL) is exit 2 with a one-line error, before any run.

Cost: two layouts drawn, two Magic extractions, six register simulations (24.8 CPU-s in the
2-core .ci/run of 5bd517a, its cpu_per_test.json)."""
import re
import subprocess
import sys

import pytest

from onslew import ROOT
from onslew.library.cells import names
from onslew.library.netlist import cdl_path
from onslew.pdk.spec import CORNERS, case_dir

CASE = "c-slow-only"


def stated(readme):
    """{corner: 'PASS' | 'FAIL'} from the README's lines `- <corner>: PASS|FAIL`; a corner of
    SPEC.yaml stated twice is an error."""
    out = {}
    for corner, word in re.findall(r"^\s*-\s*(\S+?):\s*(PASS|FAIL)\b", readme, re.M):
        if corner in CORNERS:
            assert corner not in out, f"the case README states {corner} twice"
            out[corner] = word
    return out


def copy():
    """(cell, path) of the case's one CDL copy, the cell read from its .SUBCKT line."""
    d = case_dir(CASE)
    cdls = sorted(d.glob("*.cdl"))
    assert len(cdls) == 1, f"{d} holds {len(cdls)} CDL copies; its README states the verdicts of one"
    subs = [n for n in re.findall(r"^\.SUBCKT\s+(\S+)", cdls[0].read_text(), re.M | re.I) if n in names()]
    assert len(subs) == 1, f"{cdls[0]}: its .SUBCKT lines name no single cell of the library"
    return subs[0], cdls[0]


def per_corner(cell, *args):
    """(exit status, {corner: PASS|FAIL}, stdout, stderr) of the per-corner function check."""
    r = subprocess.run([sys.executable, "-m", "onslew.sim.bykind", cell, *map(str, args)], cwd=ROOT,
                       capture_output=True, text=True)
    got = {}
    for corner, word in re.findall(rf"^simulate {re.escape(cell)} (\S+) (PASS|FAIL)  ", r.stdout, re.M):
        assert corner not in got, r.stdout
        got[corner] = word
    return r.returncode, got, r.stdout, r.stderr


def test_case_states_a_verdict_for_every_corner():
    """The README states PASS or FAIL for each corner of SPEC.yaml, at least one of each (a case
    of one corner failing while others pass), and the copy differs from its cell's hand CDL."""
    want = stated((case_dir(CASE) / "README.md").read_text())
    assert set(want) == set(CORNERS), f"the case README states {want}; SPEC.yaml's corners {list(CORNERS)}"
    assert set(want.values()) == {"PASS", "FAIL"}, want
    cell, path = copy()
    assert path.read_text() != cdl_path(cell).read_text(), f"{path} is its cell's hand CDL"


def test_slow_only_case():
    """The copy through the per-corner function check: each corner's verdict the README's, every
    corner run, exit 1 (a corner fails)."""
    want = stated((case_dir(CASE) / "README.md").read_text())
    cell, path = copy()
    rc, got, out, err = per_corner(cell, "--drawn-from", path)
    print(out)
    assert got == want, f"verdicts {got}, the case's {want}:\n{out}{err}"
    assert rc == (1 if "FAIL" in want.values() else 0), out + err


def test_hand_cdl_passes_every_corner():
    """The twin: the cell's own hand CDL, drawn and extracted by the same command, passes at
    every corner (exit 0)."""
    cell, _ = copy()
    rc, got, out, err = per_corner(cell, "--drawn-from", cdl_path(cell))
    assert got == {c: "PASS" for c in CORNERS} and rc == 0, out + err


@pytest.mark.parametrize("args, says", [
    (["ons_nothing", "x.spice"], "not a library cell"),
    (["{cell}", "--drawn-from", "{cdl}", "hot_2V_200C"], "unknown corner"),
    (["{cell}", "--drawn-from", "no_such.cdl"], "no file"),
    (["{cell}"], "give a SPICE netlist"),
    (["{chain}", "--drawn-from", "{chain_cdl}"], "does not draw from a CDL"),
], ids=["cell", "corner", "file", "nothing", "not-drawn"])
def test_bad_input_exits_2(args, says):
    from onslew.library.cells import chain_cell
    cell, path = copy()
    fill = {"cell": cell, "cdl": path, "chain": chain_cell(), "chain_cdl": cdl_path(chain_cell())}
    rc, got, out, err = per_corner(*[a.format(**fill) for a in args])
    assert rc == 2 and not got and says in err and len(err.strip().splitlines()) == 1, (rc, out, err)
