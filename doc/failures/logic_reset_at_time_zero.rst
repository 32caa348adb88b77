Sequencer unknown while reset is held from time zero
====================================================

The first run of the Icarus testbench held ``rst_n`` low from time zero with
the clock stopped. Every output of the sequencer stayed unknown until the
first clock edge, and the reset checks counted 44 unknown outputs.

Cause
-----

The flops use the usual ``always_ff @(posedge clk or negedge rst_n)`` form.
A variable that is declared as 0 gives no negative edge at time zero, so the
reset branch never ran. The hardware is not affected, because its flops
reset on the level.

Fix
---

The testbench now starts ``rst_n`` high and lowers it at 1 ns, which is an
edge. The checks then found every output known and at its reset value, with
the clock stopped. Under d_cosim the ivlng shim writes 0 to every input at
the start of the run, which is an edge as well, and the smoke bench showed
the code at 31 and the gain at 0 from 1 ns on. A bench that ties ``rst_n``
high from the start would leave the sequencer unknown, so every bench must
pulse it.
