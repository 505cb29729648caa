"""What each cell is to the Liberty files, from its cell.yaml and its hand CDL's *.PININFO:
the combinational cells' one input, one output, function and sense (logic), the physical
cells' attributes (physical), the tie cells' constants (ties), and the cells in the Liberty
files (characterised)."""
from onslew.library.cells import desc, of_kind
from onslew.library.netlist import pininfo


def logic():
    """{cell: {inputs, output, function, sense, footprint}} of the combinational cells: the
    Liberty entries of their cell.yaml, the pins from the hand CDL's *.PININFO."""
    out = {}
    for cell in of_kind("combinational"):
        lib = desc(cell)["liberty"]
        pi = pininfo(cell)
        ins = [p for p, k in pi.items() if k == "I"]
        outs = [p for p, k in pi.items() if k == "O"]
        if len(ins) != 1 or len(outs) != 1:
            raise ValueError(f"{cell}: the benches here drive one input and load one output; "
                             f"its CDL has inputs {ins}, outputs {outs}")
        out[cell] = {"inputs": ins, "output": outs[0], "function": lib["function"],
                     "sense": lib["sense"], "footprint": lib["footprint"]}
    return out


def physical():
    """{cell: {attrs, footprint}} of the physical cells (only supply pins; area, pg_pins and
    leakage 0 in the Liberty)."""
    return {c: {"attrs": list(desc(c)["liberty"]["attrs"].items()),
                "footprint": desc(c)["liberty"]["footprint"]} for c in of_kind("physical")}


def ties():
    """{cell: {outputs {pin: 0|1}, footprint}} of the tie cells (cell.yaml)."""
    return {c: {"outputs": dict(desc(c)["outputs"]), "footprint": desc(c)["liberty"]["footprint"]}
            for c in of_kind("tie")}


def characterised():
    """The cells in the Liberty files: every cell (combinational, physical, sequential, tie)."""
    return of_kind("combinational") + of_kind("physical") + of_kind("sequential") + of_kind("tie")
