Detector and comparator
=======================

The detector turns the 8 GHz level at RFOUT into a DC difference that the
StrongARM comparator judges once per trial. Both searches cross at the same
RFOUT level, so the detector's gain and offset are common to them and only
need to keep the crossing inside the code range. Nothing is trimmed.

Detector
--------

- A squaring NMOS (16 um, 10 uA, near weak inversion) takes RFOUT through
  400 fF. Its replica carries the same switches and capacitance with no RF,
  so the difference of their currents is the rectified signal. A cascode
  holds both drains, and each drain carries a 44 kohm rppd load and a 5 kohm,
  20 fF ripple filter. The load time constant is 1.2 to 1.7 ns.
- NMOS followers buffer both load nodes. Their outputs are coupled through
  400 fF into a two-stage PMOS preamplifier, the second stage coupled like
  the first. The tails mirror the constant-gm current (18 uA and 23 uA at
  tt), so each stage's gain is set by its load drop, 0.3 V and 0.4 V at tt.
  The first-stage drop grows to 0.48 V at ff_hot with the bias, and the
  first pair, whose inputs sit near 0.26 V, keeps about 0.11 V of
  drain-source voltage there.
- PMOS followers drive 600 fF hold capacitors, which feed the comparator as
  ``outp`` and ``outn``.

The bias pin ``ibias`` is a diode that copies the squarer, so the squarer
carries the current that lna_bias sources, 10 uA at tt. The detector draws
135 uA from VDD while enabled and 1.8 nA at tt when off.

Auto-zero
---------

The sequencer holds ``az`` high for its first 16 cycles with the LNA, S_T
and S_B off, so no tone reaches RFOUT. Then:

- the squarer and replica gates are tied to the bias, and the far plates of
  every coupling capacitor to the replica side, which removes the squarer and
  replica mismatch and the first stage's offset before any gain;
- about 25 ns after ``az`` falls the hold capacitors release from their
  references. ``refp`` sits a PMOS gate-source voltage above ground and
  ``refn`` the same above ``vth``, so after auto-zero
  v(outp) - v(outn) = S - v(vth), with S the detected signal, proportional to
  the RF power at RFOUT.

The delay is inside the detector, so the sequencer keeps the LNA off for 4
more cycles (``T_HOLD``) before it wakes it. The off hold switches see
-0.3 V or less between gate and source, which keeps their leakage two
decades below what it is near ground at ff_hot.

The comparator's input pair is 16 um by 0.5 um, and each input carries a
copy of its input device driven from a slowed inverted clock, which cancels
most of the kick on the hold capacitors at each strobe.

Comparator
----------

A PMOS-input StrongARM, because the detector holds both inputs near 0.4 V,
with an SR latch of NAND gates. ``out`` is high when ``inp`` was above
``inn`` at the last rising edge of ``clk`` and holds while ``clk`` is low.
It has no static current.

Simulation
----------

The held gates have no DC path, and with ngspice's default reltol of 1e-3
their truncation error drifts them under an 8 GHz tone. Every detector
testbench runs with reltol of 1e-4. The self-test bench runs with 5e-4,
because at 1e-4 its operating point fails at ss_cold; at tt this moved the
unquantised gain by 0.43 dB against a 1e-4 run.

Results
-------

All figures are from one run of ``make detector`` on the present circuit
(13.8 min on 8 cores), which runs ``signoff sim
benches/blocks/detector.toml BENCH --corner C`` for every bench and corner on
the schematics and collects them in ``build/blocks/detector.txt``. The
threshold in these benches is 50 mV at ``vth``; the self-test bench uses
20 mV, which moves the crossing down by about 4 dB (S is proportional to
power), to keep the bypass code clear of 0 with the loss of the self-test
path.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - bench
   * - crossing at RFOUT for 50 mV, dBm
     - -30.9
     - -33.4
     - -30.2
     - -31.8
     - -28.6
     - det_cross
   * - zero after auto-zero, mV
     - -1.5
     - -5.1
     - -1.2
     - -2.0
     - -1.2
     - det_az
   * - drift of the zero over 600 ns, mV
     - 0.10
     - 0.14
     - 0.07
     - 0.20
     - 0.23
     - det_az
   * - strobes above threshold without signal, of 12
     - 0
     - 0
     - 0
     - 0
     - 0
     - det_az
   * - load time constant, ns
     - 1.40
     - 1.64
     - 1.57
     - 1.16
     - 1.16
     - det_gain
   * - comparator decision for 1 mV, ns
     - 0.77
     - 1.21
     - 1.13
     - 0.54
     - 0.57
     - det_cmp
   * - capacitance on RFOUT, off / on, fF
     - 18 / 27
     - 18 / 21
     - 18 / 23
     - 18 / 32
     - 18 / 33
     - det_cap
   * - supply current on, uA
     - 135
     - 101
     - 119
     - 150
     - 174
     - det_az
   * - supply current off, nA
     - 1.8
     - 0.06
     - 3.3
     - 0.75
     - 110
     - det_az
   * - noise at the comparator per trial (from .noise), uV rms
     - 645
     - 903
     - 756
     - 561
     - 611
     - det_noise

At tt the crossing moves to -29.5 dBm with 8 uA of bias and to -31.8 dBm
with 12 uA (det_cross). Over 8 fixed-seed mismatch samples at tt
(``--samples 8``) the crossing lies from -32.4 to -29.4 dBm (sigma 0.89 dB),
the zero after auto-zero from -3.2 to 1.3 mV, and the comparator's own
offset has a sigma of 3.8 mV, against 50 mV of signal at the crossing.

These benches feed ``ibias`` from an ideal 10 uA source. In the IP, lna_bias
gives about 11 uA at tt and 15 uA at ff_hot (from the squarer load drop in
self-test runs with the detector nodes saved), and the preamp tails follow
it, so the block crossings above spread wider over the corners (4.8 dB) than
the self-test codes of the whole IP do. The
noise figure is an estimate from .noise, because the transient runs are
noiseless; it is 3 % of the 20 mV threshold of the self-test bench.
