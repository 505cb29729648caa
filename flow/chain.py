"""Verilog of the test block: an inverter chain of N ons_inv_1, input port `in`, output `out`.

    python3 flow/chain.py N OUT.v [MODULE]
"""
import sys


def chain(n, module="chain"):
    if n < 1:
        raise ValueError("the chain needs at least one inverter")
    L = [f"// {n} ons_inv_1 in a chain: out = in when n is even, !in when odd",
         f"module {module} (in, out);",
         "  input in;",
         "  output out;"]
    L += [f"  wire n{i};" for i in range(1, n)]
    for i in range(n):
        a = "in" if i == 0 else f"n{i}"
        y = "out" if i == n - 1 else f"n{i + 1}"
        L.append(f"  ons_inv_1 u{i} (.A({a}), .Y({y}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    n, out = int(sys.argv[1]), sys.argv[2]
    module = sys.argv[3] if len(sys.argv) > 3 else "chain"
    with open(out, "w") as f:
        f.write(chain(n, module))
