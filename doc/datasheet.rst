dablna datasheet
================

dablna is a duty-cycled low-noise amplifier for the 6.2 to 9.7 GHz upper UWB
band, built on IHP SG13G2 with sg13_lv MOS from a regulated 1.2 V rail. Two
common-source stages, M1 tuned to the low end of the band and M2 to the high
end, are stacked on one drain current of about 4 mA (current reuse). A source
follower (M3, with its sink M4) drives the 50 ohm output, and a constant-gm
bias with start-up wakes the amplifier from EN.

The IP tests itself without RF probing. An 8 GHz tone at TONE passes a 5-bit
rsil attenuator in 1 dB steps and a test pad, and reaches either RFIN through
switch S_T or RFOUT through switch S_B. A squaring detector with auto-zero and
a StrongARM comparator watch RFOUT, which R_TERM loads with 88 ohm during a
run, and a sequencer searches for the attenuator code at which the detector
crosses VTH. The gain is the difference of the codes that the two searches
find, and a tester reads it, with a verdict against two limits, as digital
bits.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - port
     - kind
     - description
   * - VDD, VSS
     - supply
     - analog rail, 1.14 to 1.26 V
   * - VDDD
     - supply
     - digital rail of the sequencer, equal to VDD
   * - RFIN, RFOUT
     - RF
     - 50 ohm input and output, AC-coupled, 100 fF of pad each
   * - TONE
     - RF
     - 8 GHz test tone from the transmit synthesiser
   * - EN
     - digital in
     - receive enable
   * - TEST
     - digital in
     - a rising edge starts a self-test; a falling edge turns every self-test
       enable off at once, and the run ends once CLK has sampled TEST low
   * - CLK
     - digital in
     - 100 MHz sequencer clock, needed only during a self-test
   * - RST_N
     - digital in
     - asynchronous reset, active low
   * - VTH
     - analog in
     - detector threshold, a DC voltage through 1 kohm, 22 mV in the level
       plan
   * - LIM_LO[4:0], LIM_HI[4:0]
     - digital in
     - gain limits in dB
   * - GAIN[4:0]
     - digital out
     - LNA code less bypass code, floored at 0
   * - DONE, PASS, FAIL, RANGE
     - digital out
     - run finished, verdict, and a search that left its code range

Modes
-----

Outside a self-test the amplifier follows EN through gates, with no clock.
A self-test takes over every enable from its rising TEST edge until TEST
falls, and EN is ignored meanwhile.

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - mode
     - pins
     - what is on
   * - receive
     - EN high, TEST low
     - bias, stack and buffer. S_T, S_B, R_TERM and the detector are off,
       and the attenuator code is 31.
   * - power-down
     - EN low, TEST low
     - nothing. CLK may stop.
   * - self-test, LNA search
     - TEST high, CLK running
     - bias, stack and buffer, S_T, R_TERM and the detector. The tone
       reaches RFIN through the attenuator and S_T.
   * - self-test, bypass search
     - TEST high, CLK running
     - bias, S_B, R_TERM and the detector, with the stack and buffer off.
       The tone reaches RFOUT through S_B alone.

In power-down the IP draws current into both of its supply pins. At ff_hot
(fast MOS, 1.26 V, 85 C) it is 0.79 uA into VDD, from the analog blocks as
transistors with the core extracted, and 2.69 uA into VDDD, from the
sequencer as the flow routes it on the kit's cell netlists: 3.48 uA in all,
against the 2 uA of the specification, which is not met (``signoff/pending``;
``.ci/run``, commit 5203d54).

A run starts with the detector's auto-zero, with the LNA off and the code
at 31. Each search is binary, from the top bit down, and keeps a bit when
the comparator reports the detected level above VTH. A search that ends at
31 is out of range, and one that ends at 0 gets one more trial at code 0
and is out of range when the level is still below VTH there. At the end of
the run GAIN holds the LNA code less the bypass code, RANGE is set when
either search was out of range, and PASS is set when
LIM_LO <= GAIN <= LIM_HI with RANGE low. FAIL is the complement of PASS, so
limits the wrong way round always fail. The results hold until the next run
or a reset.

On a tester RFIN and RFOUT are open. The self-test is judged that way, with
a tone of -10 dBm available at TONE.

Timing
------

The receive path wakes from EN without CLK. Its wake-up time, from EN
rising to an 8 GHz output within 1 dB of its final amplitude, is the
``wakeup`` row of the specification table below.

CLK and TEST follow these rules:

- CLK runs at 100 MHz during a self-test and may stop at any other time.
- A rising edge of TEST starts a run. An edge that comes after reset but
  before CLK starts is kept, and the run starts once CLK runs.
- A TEST edge during a run is ignored, and a TEST held high through reset
  starts no run.
- TEST must stay high until DONE rises. When TEST falls every self-test
  enable drops at once, also with CLK stopped, but a run not yet done ends,
  with no result, only once CLK has sampled TEST low (three CLK edges in the
  present RTL). Until then a new TEST edge is ignored, and if TEST is high
  again when CLK returns, the interrupted run resumes with its earlier
  auto-zero. To end a run, TEST stays low for at least three CLK edges.
- LIM_LO and LIM_HI must be static during a run, because they are read at
  the edge that ends the bypass search.

The sequence, in 10 ns cycles of CLK, follows from the parameters of the
sequencer's RTL:

.. include:: datasheet/timing.rst

The hold keeps the LNA off while the detector stores its zero. The LNA wake
and the switch to bypass are long because switching the LNA kicks the bias
line that the detector shares, and the first strobe of a search must wait
for it to settle (note "Self-test sequencer", section "Timing").

Specification
-------------

Every row of the specification is listed first, and our own rows follow.
Each row holds at every corner of the table below unless the row names
fewer, and the rows on mismatch hold over fixed-seed samples at tt. The
typical column gives the figure at tt, and the worst column the figure with
the least margin to its limit and the corners where it occurs. A figure
outside its limits counts as worse than any inside. A lower limit of 0 under
an upper limit only keeps a figure positive, so the worst of such a row is
its highest figure. signoff's own table takes the margin to either limit,
so for rows such as ``wakeup`` it names the corner nearest 0 instead.

The netlist column says what was simulated: ``extracted`` for rows run on
extracted layout alone, ``extracted core`` for rows run with the drawn core
extracted and the other blocks of the bench as schematics, ``schematic``
for the other rows that had a schematic in their bench, ``model`` for the Python
model, ``RTL`` for the sequencer's logic and ``routed netlist`` for its
routed flow.

.. include:: datasheet/table.rst

Curves
------

Every plot below is made by ``python -m dablna.datasheet`` from the same
sign-off run as the table.

.. include:: datasheet/curves.rst

Drawn core
----------

.. figure:: core_layout.png

   lna_stack, lna_buffer and lna_bias as placed in lna_core, drawn by
   ``make layout`` and pictured by ``make layout-picture``.

The rest of the IP (pads, input network, inductors, self-test path,
detector and comparator) is not drawn yet and is simulated from its
schematics with estimated wire loads.

Regeneration
------------

``make datasheet RUN=build/signoff/dablna`` writes the tables and plots of
this datasheet again from a whole sign-off run. The run is named by
``RUN_CONTEXT`` and dated by ``RUN_DATE``, which default to a local
checkout and to the date of the run's report.
