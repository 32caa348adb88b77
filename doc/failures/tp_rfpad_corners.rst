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

None with these parts. The MIM capacitor is the only other part allowed
beside the kit's ESD diodes. We ran ``tp_rfpad`` at the five corners on a copy
of the project with three other pads on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - pad
     - capacitance over the corners (fF)
     - highest over lowest
   * - 2 kV diodes and 44.4 fF MIM (as built)
     - 92.2 to 107.1
     - 1.162
   * - 2 kV diodes alone
     - 51.4 to 57.4
     - 1.117
   * - 4 kV diodes alone
     - 102.8 to 114.8
     - 1.117
   * - 2 kV diode to VDD, 4 kV diode to VSS
     - 82.1 to 92.4
     - 1.124

A pad inside 100 fF within 5 % needs its highest over lowest at 1.105 or
less. The diodes alone spread by 11.7 % with temperature, and the MIM
capacitor moves the same way with the cap corner, so no mix of these parts
reaches it. The as-built pad is the only one centred on 100 fF at tt.
