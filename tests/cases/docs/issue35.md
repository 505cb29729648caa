# The three statements of issue 35, as they stood at 4a904ab

This file is read by `tests/test_docs.py` (`test_issue35_statements_fail_each_on_its_line`);
it is left out when the repository's own docs are read. Each statement below must fail a rule
of `tests/docrules.py`: the heading and the kitfree count the figure rule (no commit; the
count no command either), the sentence on the register tests the testfile rule.

## What `make` does (about 5 minutes on 8 cores: 86 steps; measured 294 s wall, 30.4 CPU-min)

Everything is sg13_lv, 1.2 V, one finger; W 0.30-1.20 um (NMOS) and 0.30-1.50 um (PMOS).
`tests/test_seqsim.py` checks all of this on the CDL, with planted CDLs just past each limit.

Tests that need no kit (schemas, parsers, the bisection and judging logic, the import graph:
marked `kitfree`, 372 of them) run without it.
