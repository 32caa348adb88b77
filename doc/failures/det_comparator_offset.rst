Comparator offset sets the crossing spread at the fast corners
==============================================================

Under fixed-seed mismatch at ff_cold and ff_hot, five of sixteen self-test
samples end their LNA search 2 or 3 codes from 31, against the 4 codes of
the project's ``selftest_margin`` row (``make selftest-mismatch``,
2026-12-25). Every sample stays in range and meets the ``selftest`` limit.
This is a miss that stands.

Cause
-----

The StrongARM's own offset has a sigma of 4.32 mV at ff_cold over 8 samples
(``signoff sim benches/blocks/detector.toml det_cmp --corner ff_cold
--samples 8``), a fifth of the 22 mV threshold. Auto-zero covers the
squarer and the preamplifier but not the comparator, so the offset moves the
crossing (sigma 0.99 dB in ``make det-cross CORNER=ff_cold SAMPLES=8``) and
both codes with it. The input pair's area alone accounts for only 0.8 mV.

Fix
---

None taken. Five resizings of the comparator gave at best 1.4 times less
offset referred to the detector, and that one loads the 600 fF stores
enough to move the crossing by about 2 dB (note "Detector and comparator",
section "Mismatch at the fast corners"). A preamplifier ahead of the latch,
or an auto-zero that takes in the comparator, is the way to a smaller
offset.
