"""Verilog of the routed block: a time-to-digital converter (hand-netlisted here: no synthesis).

START runs down a line of N delay cells; tap k (the output of delay cell k) is the D of register
k, which every CLK edge samples; T k = !Q_N k through an inverter is the thermometer code (the
number of taps START has reached). Constants ID_HI / ID_LO come from the tie cell. The clock
reaches the registers straight from CLK here; OpenROAD's CTS builds the tree.

The cells are given by role (onslew.pipeline.block reads them from cells/*/cell.yaml); this file
names no cell:
    delay      [(cell, in pin, out pin)]   cycled along the line
    registers  [(cell, clock, data, output)]  the first at most taps, the others in turn at
                                               every `other_every`-th tap
    outputs    [(cell, in pin, out pin)]   the first, and the second at every `wide_every`-th
    tie        (cell, high pin, low pin)

    python3 flow/tdc.py N OUT.v     (a netlist with placeholder cell names, to look at)
"""
import sys


def tdc(n, delay, registers, outputs, tie, other_every=4, wide_every=4, module="tdc"):
    if n < 2:
        raise ValueError("the line needs at least two taps")
    ports = ["START", "CLK"] + [f"T{k}" for k in range(n)] + ["ID_HI", "ID_LO"]
    L = [f"// {n}-tap time-to-digital converter: T k = 1 when START has reached tap k at the CLK edge",
         f"module {module} ({', '.join(ports)});",
         "  input START;",
         "  input CLK;"]
    L += [f"  output T{k};" for k in range(n)] + ["  output ID_HI;", "  output ID_LO;"]
    L += [f"  wire tap{k};" for k in range(n)] + [f"  wire qn{k};" for k in range(n)]
    c, hi, lo = tie
    L.append(f"  {c} u_tie (.{hi}(ID_HI), .{lo}(ID_LO));")
    others = registers[1:]
    for k in range(n):
        dc, di, do = delay[k % len(delay)]
        L.append(f"  {dc} u_dly{k} (.{di}({'START' if k == 0 else f'tap{k - 1}'}), .{do}(tap{k}));")
        if others and k % other_every == other_every - 1:
            rc, ck, d, q = others[(k // other_every) % len(others)]
        else:
            rc, ck, d, q = registers[0]
        L.append(f"  {rc} u_reg{k} (.{ck}(CLK), .{d}(tap{k}), .{q}(qn{k}));")
        oc, oi, oo = outputs[1] if len(outputs) > 1 and k % wide_every == 0 else outputs[0]
        L.append(f"  {oc} u_out{k} (.{oi}(qn{k}), .{oo}(T{k}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    n, path = int(sys.argv[1]), sys.argv[2]
    text = tdc(n, [("DLY_A", "A", "X"), ("DLY_B", "A", "X")], [("REG", "CLK", "D", "Q_N"), ("REG_U", "CLK", "D", "Q_N")],
               [("INV", "A", "Y"), ("INV_WIDE", "A", "Y")], ("TIE", "HI", "LO"))
    with open(path, "w") as f:
        f.write(text)
