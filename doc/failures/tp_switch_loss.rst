S_T and S_B losses differ by more than 0.1 dB
=============================================

``tp_switch`` drives each switch from the test pad's output resistance at tt
(24.5 ohm, with the twin switch off at node T) into its own termination, and
takes its loss against an ideal 50 ohm source driving the same termination.
The LNA side is taken as S11 = -9 dB at four phases. With rf_term at 88 ohm,
``make tp-switch CORNER=C`` at the five corners on 2026-12-25 gave the
largest difference from S_B's loss (``loss_diff_max_db``) as 0.23 dB at
ss_hot up to 0.31 dB at ff_cold, against 0.1 dB. This is a miss that stands.

Cause
-----

Behind the on switch the source is 48 - j6 ohm at tt and moves to
56 - j8 ohm at ss_hot and 43 - j5 ohm at ff_cold (tp_pad). The reactance
comes from the junctions of the two series devices and of the off twin, and
the resistance moves with the switches' on resistance (22 to 33 ohm). A
source reflection of 0.06 to 0.1 against an LNA reflection of 0.35 at the
worst phase gives 0.2 to 0.3 dB, while rf_term's near-match hardly sees it.
The figure therefore holds both this switch term and the source-match term of
the error budget, which together are allowed 0.25 dB.

Fix
---

None found. Wider switches lower the resistance swing but add capacitance at
RFIN and at node T, and narrower ones do the opposite. Three other widths
were run through ``tp_switch`` at the five corners on a copy of the project,
each with the bench's source resistance set so that it and the switch's on
resistance at tt make 50 ohm, except the narrow pair, whose 47 ohm would
leave the test pad 3 ohm:

.. list-table::
   :header-rows: 1

   * - series devices (A, B)
     - source (ohm)
     - ``loss_diff_max_db`` over the corners
   * - 60 um, 40 um (as built)
     - 24.5
     - 0.23 to 0.31
   * - 80 um, 60 um
     - 31.8
     - 0.48 to 0.54
   * - 60 um, 60 um
     - 29.2
     - 0.39 to 0.45
   * - 40 um, 20 um
     - 24.5
     - 0.42 to 1.01

The present devices stay the best. The difference depends on
the LNA's real input phase, so it should be taken again with lna_input in
place of the four estimates.
