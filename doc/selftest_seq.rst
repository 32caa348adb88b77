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
EN is ignored. TEST falling therefore turns every self-test enable off at
once, even when CLK has stopped, but the run ends only once CLK has sampled
TEST low (three CLK edges in the present RTL), because the abort is taken
from the synchronised TEST and the request flop is held cleared while the
sequencer is busy. Until then a new TEST edge is ignored, and if TEST is high
again when CLK returns, the interrupted run resumes where it stopped, with
the auto-zero taken before the pause. To end a run, TEST stays low for at
least three CLK edges.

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
     - 20
   * - hold
     - ``T_HOLD``
     - 2
   * - LNA wake
     - ``T_WAKE``
     - 16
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

A run is busy for 88 cycles (880 ns), and for up to 96 cycles with both extra
trials. The values follow the detector: it settles from a cold start within
100 ns of az, it opens its output switches about 15 ns after az falls, and it
needs 30 ns after a code change of 8 dB, when the attenuator's gates and the
preamp have both settled (see the detector note). The LNA reaches 1 dB of its
final gain within 71 ns of wake at every corner. Turning the LNA on or off
kicks the bias line that the detector's current shares, which settles with a
time constant of about 26 ns (note "Detector upset by the LNA's enable step
under mismatch"), so the first strobe of each search comes 130 ns after the
step: ``T_SWITCH`` is 10 cycles, where 3 served the nominal corners. With the
present core the bias takes longer: the constant-gm core settles over about
100 ns and the follower's VB4 loop starts only after it, so ``T_AZ`` is 20
cycles and ``T_WAKE`` 16 (note "Self-test wrong at the slow corners on the
redrawn core").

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

The sequencer has a self-checking testbench around a model of the analog
path and a reset test, both in Icarus 13. The comparator model answers from
a table of its decision at every code, one for each path, 2 ns after the
strobe rises, and holds until the next strobe. Every run is checked cycle
by cycle against the schedule above (enables, strobe and trial codes), each
strobe must see a code settled for 3 cycles, the codes are rebuilt from the
strobes, and the gain, range, pass and fail bits are checked against the
expected ones at done and six cycles later.

The tables come from two sources:

- Model cases. ``python -m dablna.logic_cases FILE`` writes a case file
  from ``dablna.model``, which the testbench reads with ``+cases=FILE``.
  Each case is a self-test path, the model's comparator decision at every
  code for both paths, the trial codes, the limits and the model's result.
  Three attenuators are used: exact binary steps, uneven steps that still
  fall with every code, and a short top step (14.6 dB), under which code 16
  loses less than code 15, so the search meets a level that rises and never
  ends at 14 or 15. The crossing level is scanned to reach every outcome of
  the bypass search (0 to 31, 0 out of range and 31), and the LNA gain to
  reach every outcome of the LNA search for each crossing level, with gains
  from below the code range to above it. With uneven steps every pair of
  the 33 outcomes is played (1089 cases), and with the other two steps each
  outcome of either search once with the other search at some code (128
  cases), 1217 cases in all.
- Crossing cases, independent of the model. The level lies above the
  threshold at every code up to a crossing code. Every pair of crossing
  codes 0 to 31 (1024 runs) is played, with the out-of-range cases (a level
  never above the threshold, always above, and a search that ends at 31).

Limits rotate through the gain itself, just above it, just below it, a
fixed-seed draw, the wrong way round (LIM_LO above LIM_HI, 255 of the model
cases) and the full range, and in the model cases also one code either
side of the gain. The testbench also
plays:

- EN toggled during a run and after done with EN low and high
- TEST held high after a run, with the results held and no new run
- a TEST glitch of 4 ns between two clock edges in every eleventh model
  case (111 runs): every self-test enable drops while TEST is low, the run
  goes on, and no run follows from the new edge
- TEST low across one clock edge and high again in the auto-zero and both
  searches: the run ends with no result, and no run follows while TEST
  stays high
- TEST falling in the auto-zero, the LNA search and the bypass search, with
  CLK running and with CLK stopped low and high first: every self-test
  enable off at once, EN in control of the receive enables while CLK stays
  stopped, no result, and a normal run after it
- a TEST edge after reset while CLK is stopped, which starts a run three
  edges after CLK starts
- ``en_bias`` and ``en_lna`` following EN in both directions with CLK
  stopped low and high, before the first run and after one
- reset during a run and with TEST held high through it

With CLK running, when TEST comes back high before the sequencer has
returned to idle, the self-test enables come on again until it does, for at
most two clock cycles. With CLK stopped they stay on, and the run resumes
when CLK returns.

The reset test starts with every input unknown, as at power-up. EN is
driven from the first nanosecond, because the receive enables follow it
without a clock. Reset falls with CLK and TEST still unknown, TEST then
falls from unknown (no rising edge), and CLK starts with CMP and both
limits unknown. A run follows with CMP unknown up to its first strobe, and
a reset during a second run. The test counts every output bit that is X or
Z at 149 sample points in and after reset (22 bits each), and fails on any.
A copy of the sequencer without the reset of ``gain`` read 95 unknown bits.

``make test-rtl`` runs the testbench with the model cases once on the
sequencer and once through ``selftest_cosim`` with the vectors in the bit
order that ngspice sees (a copy of the wrapper with FAIL and RANGE swapped
failed 2132 of the 445183 checks), and then the reset test. The testbench
takes the sequencer's own timing, which it checks before it starts.

The command bench ``logic`` of ``signoff/dablna.toml``
(``tests/rtl/logic_bench.sh``) writes the case file, compiles both
testbenches and runs them in its run folder, and prints the sums of their
``failures``, ``checks`` and ``unknown_outputs``. It fails when a compile
fails, a run prints no totals, or the testbench played fewer model cases
than the file holds. ``signoff sim signoff/dablna.toml logic --corner tt
--samples 0`` on 2026-12-25 printed ``model_cases = 1217``,
``failures = 0``, ``checks = 448463`` (445183 in the testbench, 3280 in the
reset test) and ``unknown_outputs = 0``, in 5 seconds.

The planted fault ``tests/faults/trial_bit_not_cleared.patch`` builds the
next trial code from the code under trial instead of the kept bits. On a
copy of the project with it applied, the same command printed
``failures = 63787``.

The sequencer also passes ``verilator --lint-only -Wall`` and ``yosys
read_slang`` with synthesis, which accept ``range`` as a port name. Its
routed block is described in the note "Sequencer flow".

The smoke bench runs the sequencer alone under d_cosim, with a behavioural
stand-in for the analog path whose searches cross at codes 21 and 8, and
limits of 11 and 13 dB. Neither limit reads the same with its bits reversed,
so a wrong bit order fails the run. The command
``signoff sim benches/blocks/logic.toml logic_cosim --corner tt`` printed
``code_lna = 21``, ``code_bypass = 8``, ``gain = 13``, ``done = 1``,
``pass = 1``, ``fail = 0``, ``range = 0`` and ``done_ns = 685.12`` with the
timing above. ss_cold and ff_hot were run only with the earlier timing (16
wake cycles, no hold, 5 switch cycles), where they gave the same codes.
