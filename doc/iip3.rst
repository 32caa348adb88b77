Linearity of the receive path
=============================

The stretch row asks for an IIP3 of at least -12 dBm at typical. The iip3
bench drives two tones at 8.0 and 8.1 GHz from 50 ohm and runs the whole IP
in receive mode at two levels, -45 and -40 dBm available per tone. The
measurement (``python -m dablna.measure iip3``) takes the weaker output tone
and the stronger third-order product at each level from the last 20 ns, and
fails unless the products rise between 2.7 and 3.3 dB and the tones between
0.9 and 1.1 dB for every dB of input. It prints the mean of the two
single-level intercepts as ``iip3_dbm``, with ``im3_slope`` and the two-tone
gain.

The first bench used one level of -30 dBm, where the gain was already 1.7 dB
down, so its -18.4 dBm was not an intercept. A run at -45 and -35 dBm gave a
gain 0.5 dB lower at -35 dBm, so the bench stays at -40 dBm and below. At
these levels a run at reltol 1e-4 and a 2 ps step gave the same products as
one at 1e-5 and 1 ps within 0.05 dB.

Which stage limits
------------------

One run at -40 dBm a tone, with the tones and products read at every node of
the path (the first circuit, before the stack was resized), gave:

.. list-table::
   :header-rows: 1

   * - node
     - IM3 against the weaker tone (dBc)
   * - M1 gate
     - -65.6
   * - M1 drain
     - -65.0
   * - M2 gate
     - -62.9
   * - M2 drain, the follower's input
     - -61.0
   * - RFOUT
     - -43.7

The follower adds 17 dB of distortion. At 2 mA into 50 ohm its output
current swings by almost half its bias at -40 dBm a tone, so its
transconductance moves with the signal. The stack alone would give about
-9.5 dBm.

Attempt
-------

Each step below is one ``signoff sim signoff/dablna.toml iip3 --corner tt``
run on the schematic. The first four are on the first circuit, the last on
the resized stack.

.. list-table::
   :header-rows: 1

   * - circuit
     - IIP3 (dBm)
     - two-tone gain (dB)
   * - first circuit, follower at 2 mA
     - -18.1
     - 17.1
   * - follower at 4 mA (M3 80 um, M4 160 um)
     - -16.7
     - 20.4
   * - the same with 0.5 k across L5
     - -14.2
     - 18.1
   * - follower at 6 mA (M4 240 um) and 0.5 k across L5
     - -11.7
     - 17.8
   * - resized stack (M1 120 um), follower at 6 mA, 0.5 k across L5
     - -11.2
     - 17.5

A stronger follower raises its own gain into 50 ohm by about 3 dB, which
costs as much IIP3 as it gains, so the second tank's damping resistor
comes down from 8.6 k to about 0.5 k and takes those 3 dB back out of the
stack. The follower now carries 6 mA from M4's 120 fingers, against the same
one-finger replica.

On the resized stack, ``signoff sim signoff/dablna.toml sparam noise startup
servo --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` then met every row, with
S21 at least 11.58 dB over the band (ss_cold), NF at most 3.98 dB (ss_hot),
S11 at most -13.45 dB and mu at least 1.0069 (ff_hot). The power bench read
11.96 mW at tt against 15 mW, and at ff_hot the powerdown bench read
1.17 uA and the wakeup bench 27.5 ns. The cost is S22, which rose from -10.2 to -4.8 dB at ff_hot and from -9.3
to -6.0 dB at tt (no row).

On the extracted core
---------------------

The row is judged on the extracted core. The whole sign-off run ``signoff
run signoff/dablna.toml``, with the core extracted, Lout at RFOUT and the
fingers merged, gave -12.17 dBm at tt with an IM3 slope of 3.01 and a
two-tone gain of 18.70 dB: 0.17 dB short of the stretch row, which is listed
in ``signoff/pending``. The extracted core has about 1 dB more gain at 8 GHz
than the schematic (18.95 against 17.69 dB at tt), since Magic's RF
transistors are simulated finger by finger with less gate resistance, and
the intercept referred to the input falls by about as much, as it would
where the follower sets it (see "Which stage limits"). Lout moves
S22 back to -8.2 dB at tt and -6.8 dB at ff_hot.

We then shortened L5, which raises the second tank's resonance and lowers
the stack's gain at 8 GHz against the follower's. Each step is one
``signoff sim signoff/dablna.toml iip3 --corner tt --samples 0`` run on the
extracted core on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - L5
     - IIP3 (dBm)
     - IM3 slope
     - two-tone gain (dB)
   * - 2.0 nH
     - -12.17
     - 3.01
     - 18.70
   * - 1.8 nH
     - -12.10
     -
     -
   * - 1.6 nH
     - -11.64
     - 3.01
     - 18.77

The 1.8 nH run printed only its IIP3 in the record that was kept. L5 is now
1.6 nH, in ``dablna_analog`` and in the core's own bench. With it, one
``signoff sim signoff/dablna.toml sparam --corner C --samples 0`` run at each
corner on the extracted core read:

.. list-table::
   :header-rows: 1

   * - corner
     - lowest S21 in band (dB)
     - highest S11 (dB)
     - lowest mu
   * - tt
     - 15.95
     - -11.57
     -
   * - ss_cold
     - 13.58
     - -12.22
     -
   * - ss_hot
     - 14.81
     - -11.21
     - 1.212
   * - ff_cold
     - 16.39
     - -11.97
     - 1.243
   * - ff_hot
     - 17.07
     - -10.70
     - 1.193

S22 rose to -7.49 dB at tt and -6.23 dB at ff_hot (no row), and the noise
bench read 3.58 dB at ss_hot. The figures of every row at every corner are
those of the whole sign-off run in the README.

Inside the power budget
-----------------------

The follower at 6 mA and the 0.5 k across L5 took 12.16 mW at tt. The core
now runs inside the plan's 7.5 mW: the follower carries 2 mA, L5 has no
damping resistor, and the stack's excess gain has gone into a flat band
(L5 at 1.25 nH, 400 ohm across L3). On the schematic, ``signoff sim
signoff/dablna.toml iip3 --corner tt --samples 0 --schematic`` read
-13.17 dBm with an IM3 slope of 3.00 and a two-tone gain of 13.71 dB, so
the output intercept is about +0.5 dBm and the follower still sets it.

Each dB of gain taken from the stack at 8 GHz gives back about a dB of IIP3,
and the band has little to give: S21 at ss_cold is 11.34 dB at its lowest
against the 10 dB row, and 11.54 dB at 8 GHz. Two attempts lowered the
first tank's damping resistor, each an ``iip3`` run at tt and a ``sparam``
run at ss_cold on copies of the schematic decks:

.. list-table::
   :header-rows: 1

   * - across L3
     - IIP3 at tt (dBm)
     - two-tone gain at tt (dB)
     - lowest S21 at ss_cold (dB)
     - ripple at ss_cold (dB)
   * - 400 ohm (kept)
     - -13.17
     - 13.71
     - 11.34
     - 1.04
   * - 300 ohm
     - -13.00
     - 13.52
     - 10.77
     - 1.52
   * - 230 ohm
     - -12.79
     - 13.29
     - 9.91
     - 2.29

A lower resistor takes gain from the band edges faster than from 8 GHz, so
the S21 row fails before the IIP3 gains half a dB. Reaching -12 dBm this way
would need 1.2 dB less gain at 8 GHz at every corner, which leaves nothing
for the S21 row at ss_cold. The other lever is the follower's current, which
gave -11.2 dBm at 6 mA and does not fit the budget.

These runs came before the core was drawn again. The extracted core has more
gain near 9 GHz, which Lg at 2.2 nH and 1.2 k across L5 took back out of the
band's tilt (note "Band tilt on the extracted core"). On the extracted core
the whole run ``signoff run signoff/dablna.toml`` read -14.13 dBm at tt with
an IM3 slope of 3.01 and a two-tone gain of 14.09 dB. The stretch row stays
unmet and is listed in ``signoff/pending``.
