Attenuator loss at code 0 above 1.5 dB
======================================

The attenuator was meant to lose about 1.5 dB at code 0. The fitted design
loses 3.8 dB at tt (3.2 dB at ff_cold, 4.6 dB at ss_hot) between 50 ohm ports.
This is a miss that stands.

Cause
-----

Each bypass switch adds its on resistance in series and its junction
capacitance (0.55 to 0.7 fF per um of width, both sides together) to ground,
and in the RF model that capacitance reaches ground through a lossy
substrate path. At 8 GHz a 60 um bypass switch costs about 0.4 dB. Smaller
switches cost less at code 0 but their on resistance, which moves by -15 to
+26 % over the corners, then dominates the step error. Fits at lower loss,
each checked by simulating its five sections at all five corners,
gave these worst two-code errors in the path:

.. list-table::
   :header-rows: 1

   * - code-0 loss at tt
     - worst two-code error over the corners
   * - 4.2 dB
     - 0.25 dB
   * - 3.8 dB
     - 0.26 dB
   * - 3.4 dB
     - 0.45 dB, the best of three rounds

Fix
---

None within the accuracy limit, so 3.8 dB was taken. The tone reaches RFOUT at
code 0 of the bypass search at -28.7 dBm (tp_atten, tt), about 4.7 dB below
the level plan. The threshold set at VTH, or a smaller fixed pad, has to make
up the difference in the system.
