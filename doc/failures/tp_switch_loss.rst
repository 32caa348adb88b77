S_T and S_B losses differ by more than 0.1 dB
=============================================

``tp_switch`` drives each switch from the test pad's output resistance at tt
(24.5 ohm, with the twin switch off at node T) into its own termination, and
takes its loss against an ideal 50 ohm source driving the same termination.
The LNA side is taken as S11 = -9 dB at four phases. The largest difference
from S_B's loss is 0.18 dB at ff_cold and 0.28 dB at ss_hot, against 0.1 dB.
This is a miss that stands.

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
RFIN and at node T, and narrower ones do the opposite; the present 60 um and
40 um devices were the best of the widths tried. The difference depends on
the LNA's real input phase, so it should be taken again with lna_input in
place of the four estimates.
