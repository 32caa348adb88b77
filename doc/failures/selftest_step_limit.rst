Self-test deck with a 20 ps step limit
======================================

To bring one self-test run at tt under 6 minutes (374 s with the 15 ps step
limit), the deck's step limit was raised to 20 ps and the deck run once at
tt (``signoff sim signoff/dablna.toml selftest --corner tt --samples 0``,
2026-12-25, two other ngspice runs on the eight cores). ngspice printed
"time reversal" errors from the Icarus shim of d_cosim at 35 ns: it went
back to a time before one that it had already handed to Icarus, after a
rejected step. signoff took the run as giving no value, and the run took
570 s, longer than the whole run at 15 ps.

Cause: at 20 ps, about 6 points per period of the 8 GHz tone, ngspice cut
back a step that the digital side had already seen. Why no such error comes
at 15 ps was not traced further.

Fix: the deck stays at 15 ps. A run at tt takes 6.2 minutes on one core.
