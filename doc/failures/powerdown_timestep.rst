Power-down bench stopped on a time step too small
=================================================

After L5 went from 2.0 to 1.6 nH, the power-down bench at the crossing
ff_hot_low (``make crossings``) stopped at 545 ns, inside the self-test run,
with "Timestep too small" at the shunt node ``sh0b`` of the attenuator, and
again on a second run. With L5 at 2.0 nH the same crossing ran through and
read 1.043 uA. Nothing near the attenuator had changed, so we took it for
the same numerical trouble as the power bench's (note "Power bench stopped
on a time step too small"), which the switching of the attenuator's shunts
sets off.

Fix
---

The deck now puts 1 Tohm from every node to ground (``rshunt``), as the
self-test deck does. On a copy of the project at ff_hot_low it then ran
through and read 1.0447 uA in power-down and 13.94 mA in receive
(``signoff sim benches/blocks/crossings.toml powerdown --corner
ff_hot_low``, 2026-12-25). At ff_hot the power-down current went from
1.13483 to 1.13508 uA with the shunts (``signoff sim signoff/dablna.toml
powerdown --corner ff_hot --samples 0``), against the 2 uA of the row.
