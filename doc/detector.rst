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
  the first. The tails are rhigh resistors from VDD, which lifts the gain at
  the fast corners where the squarer rectifies least.
- PMOS followers drive 600 fF hold capacitors, which feed the comparator as
  ``outp`` and ``outn``.

The bias pin ``ibias`` is a diode that copies the squarer, so the squarer
carries the current that lna_bias sources, 10 uA at tt. The detector draws
135 uA from VDD while enabled and 2.3 nA at tt when off.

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
testbench, and the self-test bench, runs with reltol of 1e-4.

Results
-------

RESULTS
