A stopped clock held a self-test on
===================================

Every self-test enable was a flop cleared only by reset or by the end of a
run. A tester or radio that stopped CLK during a run and lowered TEST left
the bias, the LNA, S_T, R_TERM and the detector on, drawing milliamps against
the 2 uA power-down limit until the clock came back. The Icarus testbench
with TEST falling after CLK stopped read the enables ``10001110`` (bias,
term, det and az on) with EN low.

Fix: every self-test enable is gated by the TEST pin, and the sequencer
returns to idle when its synchronised TEST is low. TEST must stay high
through a run. The powerdown bench now ends a run this way with CLK stopped
and reads 1.11 uA at ff_hot from 1.25 to 1.45 us.
