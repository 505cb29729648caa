"""Verilog of the test block: a chain of N one-input cells (the library's "!A" cell, which
onslew.pipeline.block picks from cells/*/cell.yaml), input port `in`, output `out`.

    python3 flow/chain.py N OUT.v CELL IN_PIN OUT_PIN [MODULE]
"""
import sys


def chain(n, cell, inp, out, module="chain"):
    if n < 1:
        raise ValueError("the chain needs at least one cell")
    L = [f"// {n} {cell} in a chain: out = in when n is even, !in when odd",
         f"module {module} (in, out);",
         "  input in;",
         "  output out;"]
    L += [f"  wire n{i};" for i in range(1, n)]
    for i in range(n):
        a = "in" if i == 0 else f"n{i}"
        y = "out" if i == n - 1 else f"n{i + 1}"
        L.append(f"  {cell} u{i} (.{inp}({a}), .{out}({y}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    n, path, cell, inp, out = int(sys.argv[1]), sys.argv[2], sys.argv[3], sys.argv[4], sys.argv[5]
    module = sys.argv[6] if len(sys.argv) > 6 else "chain"
    with open(path, "w") as f:
        f.write(chain(n, cell, inp, out, module))
