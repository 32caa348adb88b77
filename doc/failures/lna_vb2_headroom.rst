VB2 from a diode-connected replica has no headroom
==================================================

The first bias for M2 fed a diode-connected replica of M2 from a PMOS mirror,
with M1's replica below it in the same branch. M2's gate sits a VGS above
node X, and with its body on the substrate that VGS is 0.78 V at 4 mA and
ss_cold, so VB2 needs about 1.08 V of a 1.14 V rail. The mirror was left in
triode, the replica branch carried whatever its headroom allowed, and M1 ran
at 2.8 mA instead of 4 mA at tt (``lna_ac`` at tt).

Fix: the replica of M2 has its drain on VDD, and a servo moves VB2 until the
replica of M1's drain sits at its target. The only device that sources into
VB2 then carries a few tens of uA and may run in triode. M2 was also widened
from 50 to 64 um to lower its VGS.
