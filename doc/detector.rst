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

RESULTS_PLACEHOLDER
