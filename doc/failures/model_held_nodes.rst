Held detector nodes off their level in the model bench
=======================================================

The model bench takes the detector's gain after auto-zero from an ac run of
the IP held in the bypass search with ``az`` low. In the first run
(``signoff sim signoff/dablna.toml model --corner tt --samples 0``,
2026-12-25) the operating point put both preamp inputs 329 mV above
``rep_buf`` and the second stage's inputs 515 mV above ``mid_rep``, where
auto-zero leaves them within a millivolt. The bench stopped with no figure.

Cause
-----

With ``az`` low, only off switches reach the far plates of the coupling
capacitors and the hold nodes, so their DC level is set by leakage and by
the simulator's gmin, not by the charge that auto-zero stores.

Fix
---

Each held node is tied through a large resistor to a copy of its reference.
With 1 Gohm the preamp inputs came within 4.7 mV, but ``outp`` stayed 93 mV
from ``refp`` at tt. With 10 Mohm every node is within 1.5 mV at tt, which
puts a high-pass near 30 kHz under the 1 MHz run and takes 0.1 % off the
gain. At ff_hot ``outp`` still sat 10.4 mV from ``refp``, against the 5 mV
that the bench first allowed everywhere. The hold nodes now may sit 50 mV
from their references, because their level sets only the bias of the
comparator's gates and of the off switches, while the preamp inputs, which
set the pairs' currents, keep the 5 mV limit.
