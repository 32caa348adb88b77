Self-test sequencer
===================

The sequencer ``selftest_seq`` measures the gain of the LNA with the on-chip
attenuator. It runs two binary searches for the attenuator code at which the
detector crosses its threshold, first with the tone through the LNA and then
through the bypass switch, and reports the difference of the two codes in dB.
It is synthesisable SystemVerilog for 100 MHz, and it is simulated in ngspice
through d_cosim with Icarus.

Outside a self-test the sequencer holds no enable of its own. ``en_bias`` and
``en_lna`` follow EN through gates, so the LNA turns on and off with EN while
CLK is stopped, as it is in a duty-cycled radio. Every other enable is low.
During a self-test every enable comes from a flop, gated by the TEST pin, and
EN is ignored. A run therefore ends as soon as TEST falls, with every
self-test enable off at once, even when CLK has stopped.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``clk``
     - in
     - 100 MHz clock, needed only during a self-test
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``en``
     - in
     - receive enable
   * - ``test``
     - in
     - a rising edge starts a self-test, also one that comes before CLK
       starts after reset; TEST must stay high through a run, and a run ends
       when it falls
   * - ``cmp``
     - in
     - comparator decision, high when the detected level is above the threshold
   * - ``lim_lo[4:0]``, ``lim_hi[4:0]``
     - in
     - gain limits in dB, held static during a run
   * - ``en_bias``, ``en_lna``, ``en_st``, ``en_sb``, ``en_term``, ``en_det``
     - out
     - bias, LNA, S_T, S_B, termination and detector enables
   * - ``az``
     - out
     - detector auto-zero
   * - ``strobe``
     - out
     - comparator clock, one cycle per trial
   * - ``code[4:0]``
     - out
     - attenuator code, 31 outside the searches
   * - ``gain[4:0]``
     - out
     - LNA code less bypass code, floored at 0
   * - ``done``, ``pass``, ``fail``, ``range``
     - out
     - run finished, verdict, and a search that left its code range

Sequence
--------

The rising edge of TEST sets a request flop that TEST itself clocks, so the
edge is caught with CLK stopped. The request passes two synchroniser flops and
an edge register, and a run starts three clock edges after TEST rises, or
three edges after CLK starts when TEST rose before it. The request is held
cleared while a run is busy, so a TEST edge during a run is not remembered.
TEST must stay high through the run: when it falls, every self-test enable
drops at once through its gate, and the sequencer returns to idle two clock
edges later (when CLK runs) with no result, DONE low.
The steps are:

#. Wake and auto-zero for ``T_AZ`` cycles. The detector zeroes itself with
   the LNA off and the code at 31. ``az`` then stays low to the end of the run.
#. Hold for ``T_HOLD`` cycles with the LNA still off, because the detector
   opens its output switches some 15 ns after ``az`` falls.
#. LNA wake for ``T_WAKE`` cycles, with the LNA and S_T on and the code at 31.
#. LNA search. The code is cleared, and trial k sets bit k above the bits
   already kept with the lower bits zero. Each trial waits ``T_SETTLE``
   cycles and raises ``strobe`` in the next one. ``cmp`` is sampled at the
   clock edge that ends the strobe cycle, and bit k is kept when it is high.
#. A search that ends at 31 is out of range. A search that ends at 0 gets one
   more trial at code 0 and is out of range when that strobe returns
   ``cmp`` low.
#. Switch for ``T_SWITCH`` cycles, with the LNA and S_T off, S_B on and the
   code at 31.
#. Bypass search, as steps 3 and 4.
#. Done. ``gain`` is the LNA code less the bypass code, floored at 0.
   ``range`` is set when either search was out of range. ``pass`` is set
   when ``lim_lo <= gain <= lim_hi`` and ``range`` is low, and ``fail`` is
   its complement, so limits the wrong way round always fail.

The results are registered at the edge that ends the bypass search and hold
until the next run or a reset. The next run clears them at its first edge.
``lim_lo`` and ``lim_hi`` are read at that same edge, so they must be static
while a run is under way.

Timing
------

.. list-table::
   :header-rows: 1

   * - step
     - parameter
     - cycles
   * - wake and auto-zero
     - ``T_AZ``
     - 10
   * - hold
     - ``T_HOLD``
     - 2
   * - LNA wake
     - ``T_WAKE``
     - 10
   * - one trial
     - ``T_SETTLE`` + 1
     - 4
   * - LNA search
     -
     - 20, or 24 with the trial at code 0
   * - switch
     - ``T_SWITCH``
     - 10
   * - bypass search
     -
     - 20, or 24 with the trial at code 0

A run is busy for 72 cycles (720 ns), and for up to 80 cycles with both extra
trials. The values follow the detector: it settles from a cold start within
100 ns of az, it opens its output switches about 15 ns after az falls, and it
needs 30 ns after a code change of 8 dB, when the attenuator's gates and the
preamp have both settled (see the detector note). The LNA reaches 1 dB of its
final gain within 71 ns of wake at every corner. Turning the LNA on or off
kicks the bias line that the detector's current shares, which settles with a
time constant of about 26 ns (note "Detector upset by the LNA's enable step
under mismatch"), so the first strobe of each search comes 130 ns after the
step: ``T_WAKE`` and ``T_SWITCH`` are 10 cycles, where 5 and 3 served the
nominal corners.

Enables per mode
----------------

.. list-table::
   :header-rows: 1

   * - mode
     - bias
     - lna
     - st
     - sb
     - term
     - det
     - az
     - code
   * - power-down (EN low, idle)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 31
   * - receive (EN high, idle)
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 31
   * - wake and auto-zero
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - 31
   * - LNA wake
     - 1
     - 1
     - 1
     - 0
     - 1
     - 1
     - 0
     - 31
   * - LNA search
     - 1
     - 1
     - 1
     - 0
     - 1
     - 1
     - 0
     - trial
   * - switch
     - 1
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
     - 31
   * - bypass search
     - 1
     - 0
     - 0
     - 1
     - 1
     - 1
     - 0
     - trial

``strobe`` is high in the last cycle of each trial and low otherwise.

Reset
-----

Reset clears every result, sets the code to 31 and ends any run, so the
enables return to what EN sets. Reset also clears the request flop, which
only a rising edge of TEST sets. A TEST pin that is held high through reset
is therefore not taken as a rising edge, and a tester that holds TEST high in
power-down starts no run.

Note that Icarus only applies the asynchronous reset on an edge of
``rst_n`` or ``clk``. A testbench that holds ``rst_n`` low from time zero
with the clock stopped sees unknown outputs, so our testbench lowers it after
time zero. Under d_cosim the shim writes 0 to every input at the start, which
is such an edge, and the outputs are known from the first time point.

Co-simulation
-------------

``selftest_cosim`` wraps the sequencer with one input and one output vector,
because d_cosim passes ports as flat bit lists.

.. list-table::
   :header-rows: 1

   * - vector
     - bits, from the top down
   * - ``din[14:0]``
     - ``lim_hi[4:0] lim_lo[4:0] cmp test en rst_n clk``
   * - ``dout[21:0]``
     - ``range fail pass done gain[4:0] code[4:0] strobe az en_det en_term
       en_sb en_st en_lna en_bias``

The ivlng shim maps the first node of a d_cosim port list to the top bit of
the vector, so the instance in ``benches/selftest_seq.inc`` lists ``din[14]``
and ``dout[21]`` first. The subcircuit ``selftest_logic`` puts adc_bridge
inputs (threshold ``vddd/2``) and dac_bridge outputs (0 to ``vddd``, 100 ps
edges) around it. Every XSPICE delay is set, because they default to 1 ns.
``make rtl`` builds ``build/rtl/selftest_cosim.vvp``, which the include loads
through ``$ROOT``. signoff inlines the include, copies the vvp file into the
run folder and points ``sim_args`` at the copy.

Verification
------------

``make test-rtl`` runs the self-checking testbench in Icarus 13 twice, once
on the sequencer and once through ``selftest_cosim`` with the vectors in the
bit order that ngspice sees, so a swap of two bits in the wrapper fails it
(a copy of the wrapper with FAIL and RANGE swapped failed 1088 of the
204457 checks). Both
runs use the sequencer's own timing, which the testbench checks against its
schedule before it starts. A model of
the analog path lowers the detected level by 1 dB per code from a crossing
code per search, and the comparator model decides 2 ns after the strobe
rises and holds. The testbench checks:

- every cycle of every run against the schedule above (enables, strobe and
  trial codes), and that each strobe sees a code settled for 3 cycles
- every pair of crossing codes 0 to 31 in the two searches (1024 runs), with
  the codes rebuilt from the strobes and the gain, range, pass and fail bits
  checked against limits equal to the gain, just above it, just below it,
  drawn from a fixed seed, the wrong way round and over the full range
- the out-of-range cases (level never above the threshold, always above, and
  an LNA search that ends at 31) and limits the wrong way round
- TEST held high after a run, EN toggled during a run, and every enable
  after done with EN low and high
- TEST falling in the auto-zero, the LNA search and the bypass search, with
  CLK running and with CLK stopped low and high first: every self-test enable
  off at once, EN in control of the receive enables while CLK stays stopped,
  no result, and a normal run after it
- a TEST edge after reset while CLK is stopped, which starts a run three edges
  after CLK starts
- ``en_bias`` and ``en_lna`` following EN in both directions with CLK stopped
  low and high, before the first run and after one
- reset at time zero, during a run and with TEST held high, with every output
  known

The testbench takes the timing above as its own parameters. Each of the two
runs of ``make test-rtl`` (direct and through the co-simulation wrapper)
printed ``checks = 204457``, ``failures = 0`` and ``unknown_outputs = 0``.
The sequencer before TEST gated its enables and before the request flop
failed the new cases (enables held on after TEST fell, and no run from a TEST
edge before CLK). The sequencer also passes ``verilator --lint-only
-Wall`` and ``yosys read_slang`` with synthesis, which accept ``range`` as a
port name.

The smoke bench runs the sequencer alone under d_cosim, with a behavioural
stand-in for the analog path whose searches cross at codes 21 and 8, and
limits of 11 and 13 dB. Neither limit reads the same with its bits reversed,
so a wrong bit order fails the run. The command
``signoff sim benches/blocks/logic.toml logic_cosim --corner tt`` printed
``code_lna = 21``, ``code_bypass = 8``, ``gain = 13``, ``done = 1``,
``pass = 1``, ``fail = 0``, ``range = 0`` and ``done_ns = 685.12`` with the
timing above. ss_cold and ff_hot were run only with the earlier timing (16
wake cycles, no hold, 5 switch cycles), where they gave the same codes.
