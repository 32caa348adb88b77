Power bench stopped at its first step at ss_hot
================================================

With the stack copy as a diode through M2R, the power bench at ss_hot stopped
at 0.5 ps with "Timestep too small", naming VB1, and with 1 Gohm from xr
and d1r to ground the internal gate node of an M2R device. The bench starts
with the LNA off, where VB2 parks at VDD and VB1 and d1r are pulled to
ground, so M2R sits at VDS = 0 under a full gate. The other corners and the
wake-up bench, whose first step is 0.1 ps, ran.

Tried on copies of the deck: Gear integration, gmin 1e-15, abstol 1e-11,
chgtol 1e-16, xpd1 four times wider, xpd1 or xpdr removed, a step limit of
5 ps and 1 Gohm from VB1 to ground; each stopped at the same step. 1 Tohm
from every node ran through once, and after M2R became four instances it
stopped at the same step, naming TONE. The plain MOS model on M2R (rfmode 0) and a 10 ps
print step, which makes the first step 0.1 ps, each ran through.

Fix: the bench's print step is 10 ps. M2R keeps the RF model of M2, which it
copies. With it the bench read 6.06 mW at ss_hot and 10.82 mW at ff_hot
(``signoff sim signoff/dablna.toml power --schematic``).

Later, once M4 became two devices in series, the same bench stopped at
0.23 ns at ff_cold with "Timestep too small", naming TONE (``signoff sim
signoff/dablna.toml power``, extracted core, 2026-12-26). Copies of that run
with a 5 ps or 20 ps print step, 1 Tohm from every node or Gear integration
each ran through. Fix: Gear integration, which gave the same power as trap
to four digits at the four corners where trap runs (4.314, 5.283, 6.927 and
10.63 mW at ss_cold, ss_hot, tt and ff_hot) and 8.052 mW at ff_cold.
