M1's current spread over mismatch samples
=========================================

With the stack copy in place (eight fingers of M1 under eight of M2, VB1 a
diode through the copy's cascode), the ``m1_current_spread`` row read
5.60 % at tt over the eight fixed-seed samples against 5 % (``signoff sim
signoff/dablna.toml sparam --corner tt --samples 8 --schematic``). Over 36
seeds the same circuit read 3.36 %, so the eight fixed seeds were an
unlucky draw of a spread that was itself too wide for a safe margin.

Cause: the spread was measured part by part, each time over 36 seeds with
``mm_ok=0`` on every instance but the named ones (copies of the sparam run
in build/design, seeds 101 to 136):

.. list-table::
   :header-rows: 1

   * - mismatch left on
     - sigma of M1's current over its mean
   * - M1 alone
     - 1.78 %
   * - the copy of M1 alone
     - 2.41 %
   * - M2, its copy, R3R and the gate feeds
     - 0.21 %
   * - the constant-gm core's NMOS pair
     - 1.51 %
   * - its PMOS pair
     - 1.25 %
   * - its two resistors
     - 0.49 %
   * - the 190 um VB1 source alone
     - 0.28 %

The kit draws w and l once an instance, 2 nm of l at one sigma, and M1's
current moves 1.7 % for 2 nm of l on either M1 or its copy (one run each with
l at 0.132 um), so the two geometry draws alone make about 2.4 %. The
threshold draw of the copy adds 2.1 % (2.7 mV on its gate). The constant-gm
pairs had been shrunk from 6 um square and 32u/2u to 4u/2u and 16u/1u,
because at the larger sizes the core settled in more than 200 ns at ss_hot
(startup row 0.94, wake-up 150 ns), and they then added 2 %.

Fix, in two parts:

1. The constant-gm pairs at twice their area and twice their current
   (xma and xmb 8u/2u, xmc and xmd 32u/1u, the resistor halved), so that
   gm over capacitance inside the core stays about where the smaller core
   had it. The mirror units keep their size and current. 40 uA more from
   the rail, 0.05 mW. The startup row read 1.0003 at worst in the whole run
   on the extracted core, but the core still settles over about 100 ns at
   ss_hot, because the mirrors load its PMOS line (note "Self-test wrong at
   the slow corners on the redrawn core").
2. The copy of M1 written as four two-finger instances rather than one of
   eight fingers, as it is drawn (four two-finger devices that share their
   diffusions, between the halves of M1's array), so that the schematic
   averages four geometry draws. ``make pex`` merges the extracted copy into
   one instance, which takes one draw. Left finger by finger, with every
   group of up to eight fingers unmerged, a tt self-test deck on the
   extracted core had not finished after 17 minutes, where the same deck
   with the bias cell merged took 945 s (each among six runs in parallel),
   so every group stays merged.

Over 36 samples (``signoff sim signoff/dablna.toml sparam --corner tt
--samples 36 --schematic``) the spread is now 3.02 %, and over the row's
eight samples 1.70 % (the same with ``--samples 8``). On the extracted core,
where the copy is one merged instance, the whole run ``signoff run
signoff/dablna.toml`` of 2026-12-25 read 2.76 % over the eight samples. A copy of twice the fingers would take the copy's
threshold part from 2.1 to 1.5 % and the whole to about 2.8 %, for another
0.45 mA (0.54 mW), which the 7.5 mW budget at tt does not hold. M1's own
geometry draw (1.7 %) stays whatever the copy does.
