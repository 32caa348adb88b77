Self-test did not start with TEST at 12 ns
==========================================

To shorten the self-test deck, TEST was moved from 20 ns to 12 ns, with reset
released at 10 ns. The sequencer never started, and the measurement failed
with no strobes (``signoff sim signoff/dablna.toml selftest --corner tt``).
The TEST synchroniser resets to 1, and its first clock edge after reset came
at 15 ns, when TEST was already high, so no rising edge was seen.

The deck now releases reset at 2 ns and raises TEST at 7 ns, after the first
clock edge at 5 ns.

The sequencer now catches the TEST edge in a flop that TEST itself clocks
(note "TEST edge before CLK started no run"), so an edge before the first
clock edge also starts a run; the deck keeps its timing.
