Detector and comparator
=======================

The detector turns the 8 GHz level at RFOUT into a DC difference that the
StrongARM comparator judges once per trial. Both searches cross at the same
RFOUT level, so the detector's gain and offset are common to them and only
need to keep the crossing inside the code range. Nothing is trimmed.

Detector
--------

- A squaring NMOS (16 um, about 11 uA at tt, near weak inversion) is driven
  at its source. RFOUT reaches the source through 400 fF, the gate sits on a
  decoupled diode that copies the squarer, and the source returns to ground
  through 1.3 kohm and a switch that opens while the detector is off. The
  replica has the same source network with its capacitor to ground, so the
  difference of the two drain currents is the rectified signal.
- No node on the RF side floats. The source node has a DC path through the
  return and 1/gm, which bleeds any charge within a few ns and makes a
  high-pass near 300 MHz, so slow steps on RFOUT (the LNA output settling
  after it turns off) do not reach the squarer.
- A cascode holds both drains, and each drain carries a 44 kohm rppd load and
  a 5 kohm, 20 fF ripple filter. The cascode gate is a cascode-sized diode
  above 48 kohm, so the squarer keeps about 0.2 V across it.
- Wide NMOS followers buffer both load nodes. Their outputs are coupled
  through 400 fF into a two-stage PMOS preamplifier with rppd loads of 56 and
  39 kohm, the second stage coupled like the first through 100 fF.
- PMOS followers drive 600 fF hold capacitors, which feed the comparator as
  ``outp`` and ``outn``.

Bias
----

``ibias`` (from lna_bias, 7.1 uA at ss_cold to 16.8 uA at ff_hot) enters a
wide long diode in weak inversion. The reference is a Widlar copy of that
diode, four times as wide with 18 kohm in its source, so its current is the
thermal voltage times a logarithm over an rppd, about 5 uA at tt. It follows
ibias only through that logarithm. Every other current is a PMOS copy of the
reference, so each load drop follows absolute temperature, and the gain of
each preamp stage, which goes as its load drop over the thermal voltage,
holds over the corners. The squarer's gain falls as the thermal voltage
rises, which the test path's loss partly offsets.

Two 200 fF capacitors from ``en`` and ``en_b`` take the reference and the
squarer gate most of the way when the detector turns on. The Widlar device
and the follower sinks have switches in their source paths that open while
the detector is off, because the wide devices leak at ff_hot.

Auto-zero
---------

The sequencer holds ``az`` high for its first 10 cycles with the LNA, S_T
and S_B off, so no tone reaches RFOUT. Then:

- the far plates of every coupling capacitor are tied to the replica side,
  which removes the squarer and replica mismatch and the first stage's offset
  before any gain. The same ties close while the detector is off, so the
  capacitors rest near 0 V and az does not have to slew them;
- a dummy device on the squarer side of each stage takes the same charge as
  the ties put on the replica side when ``az`` falls, which keeps that step
  common to both sides;
- about 15 ns after ``az`` falls the hold capacitors release from their
  references. ``refp`` sits a PMOS gate-source voltage above ground and
  ``refn`` the same above ``vth``, so after auto-zero
  v(outp) - v(outn) = S - v(vth), with S the detected signal, proportional to
  the RF power at RFOUT.

The release is inside the detector, so the sequencer keeps the LNA off for 2
more cycles (``T_HOLD``) before it wakes it. The off hold switches see
-0.3 V or less between gate and source, which keeps their leakage two
decades below what it is near ground at ff_hot.

Comparator
----------

A PMOS-input StrongARM, because the detector holds both inputs near 0.4 V,
with an SR latch of NAND gates. ``out`` is high when ``inp`` was above
``inn`` at the last rising edge of ``clk`` and holds while ``clk`` is low.
It has no static current. Each input carries a copy of its input device
driven from a slowed inverted clock, which cancels most of the kick on the
hold capacitors at each strobe.

Simulation
----------

The first detector held the squarer gate on its coupling capacitor, and the
truncation error of the transient on that node under the tone made the
detected level drift with the tolerance (note "Detected level drifted under
the tone in the self-test deck"). With the source-driven squarer the held
nodes carry no RF, and ``det_track`` gives the same level within 1.5 % at
reltol 1e-4, 5e-4 and 1e-3. The detector testbenches still run at 1e-4. The
self-test deck runs at 7e-4 for a reason of its own (see the deck).

The testbenches feed ``ibias`` from lna_bias with the LNA mirrors off, as in
the bypass search (``det_source`` in ``benches/blocks/det_parts.sp``), so
each corner sees the current that the IP gives it. ``IB=8u`` on a make target
puts an ideal ramped source in its place.

Crossing level
--------------

``det_cross`` with lna_bias feeding ``ibias`` and the 22 mV threshold
(``signoff sim benches/blocks/detector.toml det_cross`` at the five sign-off
corners, 2026-12-25) finds the comparator's first high decision at an RFOUT
level of -34.42 dBm at tt, -35.29 dBm at ss_cold, -34.20 dBm at ss_hot,
-34.42 dBm at ff_cold and -33.43 dBm at ff_hot: 1.9 dB over the corners, with
the detected level at the flip 22.2 to 22.3 mV against the 22 mV threshold.
Both searches cross at that one level, so the spread moves both codes
together and GAIN does not see it.

Self-test results
-----------------

From the whole sign-off run ``signoff run signoff/dablna.toml --release``
on 2026-12-25 (extracted LNA core, L5 at 1.6 nH, Lout, R_TERM at 88 ohm,
threshold 22 mV, ``T_WAKE`` and ``T_SWITCH`` of 10 cycles). ``error_db`` is
the unquantised gain's distance from the ac S21 at 8 GHz plus 1 dB of
worst-case quantisation; ``gain_error_db`` is GAIN's own distance from S21.
An earlier whole run with L5 at 2.0 nH gave the same codes at tt, ss_hot,
ff_cold and ff_hot, and at ss_cold a bypass code one lower and GAIN one
higher.

.. list-table::
   :header-rows: 1

   * - corner
     - LNA code
     - bypass code
     - GAIN
     - S21 at 8 GHz (dB)
     - unquantised gain (dB)
     - error_db
     - gain_error_db
     - code margin
   * - tt
     - 25
     - 7
     - 18
     - 18.89
     - 18.75
     - 1.14
     - 0.89
     - 6
   * - ss_cold
     - 24
     - 8
     - 16
     - 16.44
     - 16.71
     - 1.27
     - 0.44
     - 7
   * - ss_hot
     - 23
     - 5
     - 18
     - 17.78
     - 17.46
     - 1.32
     - 0.22
     - 5
   * - ff_cold
     - 26
     - 7
     - 19
     - 19.36
     - 19.51
     - 1.14
     - 0.36
     - 5
   * - ff_hot
     - 25
     - 5
     - 20
     - 20.17
     - 20.11
     - 1.06
     - 0.17
     - 5

Over the eight mismatch samples at tt in the same run, ``error_db`` is 1.01 to
1.45 dB (sample 7), ``gain_error_db`` 0.06 to 0.85 dB, the LNA code 24 to 27
and the bypass code 6 to 9, so no search left its range and the least code
margin is 4 (samples 2 and 7). The step check, the largest departure of a
one-code step from 1 dB, is at most 0.21 dB in every run.

Before the output inductor Lout and R_TERM at 88 ohm, the same runs read
``error_db`` of 1.81 dB at tt, 2.12 dB at ff_hot and 2.36 dB at ss_cold: the
path itself read about 0.95 dB high (note "Self-test path and drivers",
section "The path against S21"). Before ``T_WAKE`` and ``T_SWITCH`` grew, three of the eight samples
failed (note "Detector upset by the LNA's enable step under mismatch"). With
Lout, the first threshold of 16 mV left the LNA code at 28 at ff_cold, three
codes from the end, and 22 mV centres the searches again.

Mismatch at the fast corners
----------------------------

``make selftest-mismatch`` runs eight samples at ff_hot and eight at ff_cold,
outside CI. Its run on 2026-12-25 with L5 at 1.6 nH
(``make selftest-mismatch SELFTEST_MM_JOBS=6``, 19.2 minutes on the eight
cores) gave:

.. list-table::
   :header-rows: 1

   * - run
     - LNA code
     - bypass code
     - GAIN
     - S21 at 8 GHz (dB)
     - unquantised gain (dB)
     - ``error_db``
     - ``gain_error_db``
     - code margin
   * - ff_cold nominal
     - 26
     - 7
     - 19
     - 19.36
     - 19.51
     - 1.14
     - 0.36
     - 5
   * - ff_cold sample 1
     - 27
     - 7
     - 20
     - 19.66
     - 19.64
     - 1.02
     - 0.34
     - 4
   * - ff_cold sample 2
     - 29
     - 10
     - 19
     - 19.05
     - 19.15
     - 1.10
     - 0.05
     - 2
   * - ff_cold sample 3
     - 26
     - 6
     - 20
     - 20.08
     - 20.06
     - 1.02
     - 0.08
     - 5
   * - ff_cold sample 4
     - 27
     - 8
     - 19
     - 19.42
     - 19.39
     - 1.03
     - 0.42
     - 4
   * - ff_cold sample 5
     - 28
     - 8
     - 20
     - 20.09
     - 20.15
     - 1.06
     - 0.09
     - 3
   * - ff_cold sample 6
     - 24
     - 6
     - 18
     - 18.84
     - 18.88
     - 1.04
     - 0.84
     - 6
   * - ff_cold sample 7
     - 28
     - 8
     - 20
     - 19.99
     - 20.08
     - 1.09
     - 0.01
     - 3
   * - ff_cold sample 8
     - 26
     - 7
     - 19
     - 18.94
     - 19.16
     - 1.21
     - 0.06
     - 5
   * - ff_hot nominal
     - 25
     - 5
     - 20
     - 20.17
     - 20.11
     - 1.06
     - 0.17
     - 5
   * - ff_hot sample 1
     - 25
     - 4
     - 21
     - 20.34
     - 20.30
     - 1.04
     - 0.66
     - 4
   * - ff_hot sample 2
     - 29
     - 9
     - 20
     - 20.04
     - 19.96
     - 1.08
     - 0.04
     - 2
   * - ff_hot sample 3
     - 24
     - 4
     - 20
     - 20.37
     - 20.31
     - 1.06
     - 0.37
     - 4
   * - ff_hot sample 4
     - 26
     - 5
     - 21
     - 20.23
     - 20.33
     - 1.10
     - 0.77
     - 5
   * - ff_hot sample 5
     - 26
     - 5
     - 21
     - 20.51
     - 20.57
     - 1.05
     - 0.49
     - 5
   * - ff_hot sample 6
     - 24
     - 4
     - 20
     - 19.97
     - 19.94
     - 1.03
     - 0.03
     - 4
   * - ff_hot sample 7
     - 28
     - 7
     - 21
     - 20.46
     - 20.51
     - 1.05
     - 0.54
     - 3
   * - ff_hot sample 8
     - 24
     - 4
     - 20
     - 19.98
     - 20.04
     - 1.05
     - 0.02
     - 4

Every sample reads the right bits, stays in range and meets the ``selftest``
and ``selftest_mismatch`` limits: ``error_db`` is 1.02 to 1.21 dB and
``gain_error_db`` 0.01 to 0.84 dB. Five of the sixteen samples miss the
project's aim of 4 codes from either end: ff_cold sample 2 and ff_hot
sample 2 end their LNA search at 29 (2 codes from 31), and ff_cold samples 5
and 7 and ff_hot sample 7 at 28 (3 codes). The run before, with L5 at
2.0 nH, had the same misses except ff_hot sample 7. At the fast corners GAIN is 18 to 21 dB, which leaves
10 to 13 codes for both margins together, and mismatch moves the crossing
level, and with it both codes, over 5 codes (LNA code 24 to 29), where
31 less two margins of 4 and a GAIN of 20 leaves room for 3. No centring of
the level plan holds 4 codes on both sides there. The miss stands in
``signoff/pending`` as ``selftest_margin_ff_mismatch``.

We then traced the spread at ff_cold with the block benches on 2026-12-25.
``make det-cross CORNER=ff_cold SAMPLES=8`` put the crossing at -35.1 to
-32.3 dBm (sigma 0.99 dB), and the detected signal at the comparator's flip
at 18.2 to 30.9 mV against the 22 mV threshold (sigma 4.27 mV). The same
deck with the MOS mismatch alone (resistors and capacitors at their corner
values, seeds 1 to 6, ngspice on copies of the run's deck) gave -35.9 to
-33.2 dBm, so the transistors carry the spread. ``signoff sim
benches/blocks/detector.toml det_cmp --corner ff_cold --samples 8`` then
read the comparator's own offset at a sigma of 4.32 mV (-6.4 to 8.4 mV),
nearly all of the spread at the flip, against the 0.8 mV that the input
pair's area alone gives. Auto-zero does not reach the comparator.

Five resizings of the comparator, each run through the same ``det_cmp``
command on a copy of the project, gave:

.. list-table::
   :header-rows: 1

   * - comparator
     - offset sigma (mV)
     - hold ratio
     - offset over hold ratio (mV)
     - decision (ns)
   * - as built
     - 4.32
     - 0.806
     - 5.36
     - 0.54
   * - latch pairs at 4 times the area
     - 5.09
     - 0.806
     - 6.31
     - 0.72
   * - input pair and its kickback copies at 4 times the area
     - 3.38
     - 0.495
     - 6.84
     - 0.85
   * - latch pairs, reset devices and the SR latch's inputs at 4 times
     - 3.68
     - 0.806
     - 4.56
     - 0.74
   * - input pair, reset devices and the SR latch's inputs at 4 times
     - 2.63
     - 0.489
     - 5.38
     - 0.91
   * - every device of the StrongARM at 4 times
     - 1.82
     - 0.487
     - 3.74
     - 1.07

The hold ratio is the share of the detector's step that reaches the
comparator through the 600 fF stores, and the threshold is applied after
it, so the offset over the hold ratio is what moves the crossing. A larger
input pair loads the stores and nearly halves the ratio, which would also
move the crossing by about 2 dB of RF level, since the detected signal goes
as the power. Eight samples estimate a sigma to about 25 %,
so only the last row is clearly better, by 1.4 times, and it costs the
level plan. None was taken. A preamplifier ahead of the latch, or an
auto-zero that takes in the comparator, is the way to a smaller offset.

Run time
--------

A self-test run at tt with the deck as it stands (reltol 7e-4, 15 ps step
limit, merged fingers) took 374 s, 6.2 minutes, of which the transient was
368 s (``signoff sim signoff/dablna.toml selftest --corner tt --samples 0``
on 2026-12-25, one other ngspice run on the eight cores). In the sign-off
run inside ``.ci/run`` the self-test runs shared the cores with the other
benches, and the spec check of ``signoff/dablna.toml`` took 23.0 minutes.
Before the longer waits, a 660 ns run at tt took 23.7 minutes with Magic's
finger-by-finger netlists and 7.9 minutes with the fingers merged, both with
other runs sharing the machine.

Each setting was compared with one run at reltol 1e-4, a 10 ps step limit
and Magic's unmerged netlists (2026-12-25, 53 minutes), all at tt. A first
reference at a 5 ps step gave no result: it had not finished when signoff's
30-minute time-out stopped it, so the reference ran again at 10 ps with the
time-out raised in its own copy of the configuration.

.. list-table::
   :header-rows: 1

   * - deck
     - codes LNA / bypass
     - unquantised gain (dB)
     - ``error_db``
     - ``gain_error_db``
     - run time (s)
   * - reltol 1e-4, 10 ps, unmerged
     - 26 / 7
     - 18.95
     - 1.00
     - 0.05
     - 3206
   * - reltol 7e-4, 15 ps, merged (the deck)
     - 25 / 7
     - 18.81
     - 1.14
     - 0.95
     - 374
   * - reltol 7e-4, 10 ps, merged
     - 25 / 7
     - 18.80
     - 1.15
     - 0.95
     - 608
   * - reltol 5e-4, 15 ps, merged
     - 25 / 7
     - 18.85
     - 1.10
     - 0.95
     - 727
   * - reltol 7e-4, 15 ps, unmerged
     - 25 / 7
     - 18.81
     - 1.14
     - 0.95
     - 1700
   * - reltol 7e-4, 20 ps, merged
     - no result
     -
     -
     -
     - 570

The times are not all under the same load: the first run shared the eight
cores with up to eight others (the fast-corner mismatch runs and then
``.ci/run``), the deck's run with one other, and the last four with up to
two others each. The ac S21 at 8 GHz is 18.95 dB with merged and with
unmerged netlists. The deck reads the unquantised gain 0.14 dB low against
the tight run, all of it from reltol: the 10 ps step changes it by 0.01 dB
and the merged fingers by less than 0.01 dB. So its ``error_db`` is 0.14 dB
off where the review asked for 0.1 dB, and reltol 5e-4, which comes within
0.10 dB, doubles the run time.
``gain_error_db`` differs by 0.90 dB because the 0.14 dB moves the LNA
crossing across a code boundary, the rounding that ``error_db`` adds its
1 dB for. Against the ``selftest`` limit the offset is small: the largest
``error_db`` of any run is 1.51 dB. The 20 ps step stopped with time
reversal errors in the co-simulation (note "Self-test deck with a 20 ps step
limit"). Neither the 6 minutes nor the 0.1 dB is met, and both stand in
``signoff/pending`` as ``selftest_bench_speed``.
