Detector upset by the LNA's enable step under mismatch
======================================================

Seen in the first whole sign-off run on the extracted core (``signoff run
signoff/dablna.toml``): three of the eight mismatch samples of the selftest
bench at tt gave no value or a wrong one. Sample 1 stopped on the one-code
step check (code 18 to 17 moved the detected level by +2.71 dB), and sample
2 ended the bypass search at code 16 where the nominal run ends at 6, for a
self-test error of 7.9 dB. At tt without mismatch the same step moved the
detected level by under 1 mV.

The detected level (``sig``) of sample 1 jumped by 37 mV when the sequencer
turned the LNA off for the bypass search, and decayed with a time constant
of about 26 ns; at the first bypass strobe, 50 ns after the switch, it still
read 22 mV against a 16 mV threshold, where the tone alone gives 1.7 mV. The
same step of the other sign, -25 mV, came when the LNA turned on for its own
search.

Cause, from a run of sample 1 that saved the bias and detector nodes (the
run's deck with more vectors saved, ngspice alone): the LNA's enable opens
the series switches at the drains of the M1 and M4 mirrors, the servo's
pull-up and its tail in lna_bias. Those PMOS leave saturation and give their
gate charge to ``vp``, the gate line that the detector's own mirror shares.
``vp`` rose by 46 mV and came back with the bias loop's time constant of
about 26 ns, and the detector's bias current fell with it. In the detector
that step is common to the squarer and its replica; mismatch between the two
sides turns part of it into a difference, and the two preamp stages after
the auto-zero amplify it.

Fix: the sequencer waits ``T_WAKE`` = 10 and ``T_SWITCH`` = 10 cycles after
the LNA turns on and off, where it waited 5 and 3, so the first strobe of
each search comes four time constants or more after the step. That costs
120 ns of each self-test run. Removing the kick itself, by steering each
mirror's current to a dump path instead of opening its drain, would keep the
mirror in saturation and ``vp`` still; it changes lna_bias and its layout and
was not done.
