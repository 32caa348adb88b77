rf_pad capacitance outside 5 % at two corners
=============================================

rf_pad is 99.9 fF at tt but 107.1 fF at ss_hot and 92.2 fF at ff_cold
(tp_rfpad), against 100 fF within 5 %. This is a miss that stands.

Cause
-----

The cap_cmim, 44 fF of the total, moves by 10 % with the cap corner, and the
kit sets cap_wcs at the ss corners and cap_bcs at the ff corners. The diodes,
the other 56 fF, grow with temperature. Both move the same way at ss_hot and
at ff_cold.

Fix
---

None with these parts. The diodes are fixed by the ESD rating, and the MIM
capacitor is the only other part allowed, so its share cannot shrink.
