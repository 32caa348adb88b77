Design review
=============

The plan was reviewed before design work by reading and hand calculation,
and a second set of cases came later from reading the plan and the
specification. Each finding that held is below with the case that fails, its
severity, the fix that the design carries, and the test or run that covers
it. Where the covering part is not built yet, the row says so, and the part
stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR1
     - serious
     - A search that starts from the code 31 left by the wake step cannot set
       a bit below the ones already high, so crossings at 21 and 8 read 15
       and 7.
     - Each search clears the code; trial k sets bit k above the kept bits
       with the lower bits zero.
     - ``make test-rtl``: every crossing code 0 to 31 in both searches gives
       the exact code; ``selftest`` row.
   * - DR2
     - serious
     - With EN low the bias is off, so a tester's self-test (EN low, TEST
       rising) sees no current in the stack or the detector and a good part
       fails.
     - The bias runs while EN is high or a self-test is running; the bypass
       search turns off only the M1 and M4 mirrors and VB2.
     - ``selftest`` bench runs with EN low; ``make test-rtl`` checks
       en_bias through the run.
   * - DR3
     - serious
     - A tester leaves RFOUT open as well as RFIN, which moves the two
       searches by 4.5 and 6.4 dB and reads the gain 1.9 dB low.
     - rf_term at RFOUT, on only in self-test; its value is set with the
       whole path in ac (see R2).
     - ``selftest`` bench opens RFIN and RFOUT and compares with the ac S21
       of the same run into 50 ohm.
   * - DR4
     - serious
     - The attenuator drives the LNA in one search and RFOUT in the other,
       so its mismatch terms do not cancel and the error reaches 3.4 to
       4.2 dB.
     - The fixed pad makes node T a 50 ohm source, with its output
       resistance plus one switch's at 50 ohm (see case R2).
     - ``selftest`` row at every corner and ``selftest_mismatch`` over 8
       samples; ``make tp-pad`` for the return loss at node T.
   * - DR5
     - serious
     - A crossing near -22 dBm at RFOUT compresses the buffer, and a more
       sensitive detector pushes the LNA code past 31.
     - Level plan with the bypass crossing near -31 dBm at RFOUT, codes
       within 4 to 10 and 15 to 28.
     - ``selftest`` row; ``make det-cross`` at every corner.
   * - DR6
     - serious
     - The off S_B closes a loop from RFOUT to RFIN through the on S_T and
       moves the LNA search by up to 0.9 dB.
     - Series-shunt-series switches with the shunt on when off.
     - ``make tp-switch`` for the isolation at 8 GHz; ``selftest`` row.
   * - DR7
     - serious
     - A search that ends at a code edge is reported as valid, so an
       unreachable threshold gives codes 0 and 0 and a pass with LIM_LO = 0.
     - RANGE output: a search that ends at 31, or at 0 with a failed extra
       strobe at 0, sets RANGE and forces FAIL.
     - ``make test-rtl`` with the threshold never crossed, always crossed and
       the gain above range; the ``logic`` bench plays the model's cases
       with gains inside and outside the code range (locked
       ``logic_failures`` and ``logic_checks``).
   * - DR8
     - serious
     - One series gate resonator for a power-constrained M1 gives S11 of
       -2.9 dB at the band edges.
     - Second-order input match (Lsh and Cin at RFIN, then Lg and Ls with
       Cgs); NF budget of 1.5 dB for the input network.
     - ``sparam`` and ``noise`` rows at every corner.
   * - DR9
     - serious
     - The DC drop of L3 (15 ohm at 4 mA) leaves M1 40 to 70 mV above VDSAT
       at ss_cold with node X at its floor.
     - M1's drain, not node X, is held by the VB2 servo at 0.23 VDD; every
       inductor's DC drop is in the replica.
     - ``sparam`` bench prints the operating point (``op_m1_margin_mv``,
       ``op_node_x_v``, ``op_vb2_room_mv``) at every corner; ``main`` row.
   * - DR10
     - minor
     - An M1 gate time constant of 15 ns plus 50 ns of bias start-up misses
       the 100 ns wake-up.
     - Every RC on the signal path at most 10 ns; bias start-up within
       40 ns.
     - ``wakeup`` and ``wakeup_fast`` rows.
   * - DR11
     - minor
     - Enables that follow the TEST level keep 0.3 mA of bias and detector
       on while a tester holds TEST high after DONE with EN low.
     - Every self-test enable comes from the sequencer's state; TEST acts on
       its synchronised rising edge.
     - ``powerdown`` bench holds TEST high; ``make test-rtl`` checks every
       enable after DONE with EN low.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - serious
     - Detector mismatch (sigma above 1 mV) exceeds the squarer's shift at
       the crossing (0.6 mV), so a part with +1 mV reads above threshold at
       every code and a good part reports RANGE and FAIL.
     - Auto-zero: the sequencer's first step holds az high with the LNA, S_T
       and S_B off, and the detector stores its own no-signal output for
       both searches. The comparator's offset is small against the
       detector's swing at the crossing.
     - ``make det-az`` over fixed-seed mismatch; ``selftest_mismatch`` row;
       the project's ``selftest_in_range`` row over 8 samples.
   * - R2
     - serious
     - The switch's series resistance loads the LNA and R_TERM differently,
       so the two searches differ by 0.5 dB where 0.1 dB is budgeted.
     - test_pad in rppd, with its output resistance plus one switch's at
       50 ohm, so each search sees a 50 ohm source behind its switch. The
       whole path then still read 0.95 dB above S21 at tt, mostly from the
       260 fF on RFOUT; Lout (1.5 nH from RFOUT to ground) tunes it out and
       R_TERM at 88 ohm evens the two searches, which brings the path to
       0.06 to 0.15 dB.
     - ``make tp-pad``, ``make tp-switch`` and ``make tp-path``;
       ``selftest`` row. The S_T and S_B difference in their own
       terminations stays listed (``testpath_st_sb``).
   * - R3
     - serious
     - Each run sees one rounding of the two codes, so an error of 1.6 dB
       can read 1.5 dB on one tone level and 2.5 dB on another.
     - The selftest measure computes the unquantised gain from the
       detector's output at the two final trials and reports its error plus
       the 1 dB of worst-case quantisation.
     - ``tests/test_selftest.py``; ``selftest`` row.
   * - R4
     - serious
     - With registered enables, lowering EN and stopping CLK leaves the LNA
       at 6 mA until the clock returns.
     - The receive enables follow EN combinationally outside a self-test,
       and CLK may stop outside self-test.
     - ``powerdown`` bench lowers EN after a receive burst with CLK stopped
       (and the project's ``powerdown_after_receive`` row checks the burst);
       ``make test-rtl`` with CLK stopped.

Findings on the first circuit
-----------------------------

The first circuit that met every built row on the schematic was read against
the logs of a whole sign-off run and an operating point of every device at
ss_cold and tt. Each finding below held; the figures of each fix are in the
note named, from the run that it names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - RV1
     - serious
     - M1 was 17.6 mV inside triode at ss_cold and 20.4 mV at ff_hot, and VB2
       sat at VDD at ss_cold, so the servo no longer held M1's drain.
     - M1 at 120 um and M2 at 80 um, L3 at 2.68 nH, and a servo target that
       rises with the bias current (notes "Stack out of headroom at the hot
       corners" and "LNA core: stack, servo and bias").
     - Locked ``saturation_m1`` and ``saturation_m2`` at ss_cold; own rows
       ``saturation_m1_corners`` (25 mV) and ``vb2_room`` (15 mV) at the
       other corners, on the extracted core. The crossing ss_bcs_hot, which
       the sign-off corners leave out, still misses (note "Crossings outside
       the sign-off corners"; ``crossing_ss_bcs_hot`` in
       ``signoff/pending``).
   * - RV2
     - serious
     - No bench showed the stability of the two-stage VB2 servo.
     - A Miller capacitor across the servo's output stage (note "VB2 servo with 35
       degrees of phase margin").
     - ``benches/servo.sp`` breaks the loop with a probe, with the replica
       stack, the gate feeds and the decoupling as load; locked
       ``servo_stability`` at every corner.
   * - RV3
     - serious
     - Self-test codes reached 3 (bypass, ff_hot) and 28 (LNA, ff_cold), with
       3 codes of mismatch spread at tt.
     - A threshold of 22 mV that centres both searches, and a detector whose
       gain holds over the corners (note "Detector and comparator").
     - Own row ``selftest_margin`` (at least 4 codes from each end) at every
       corner; ``make selftest-mismatch`` (8 samples at ff_hot and ff_cold),
       recorded in the note "Detector and comparator": on 2026-12-25, with
       L5 at 1.6 nH, every sample stayed in range with ``error_db`` at most
       1.21 dB, and five ended 2 or 3 codes from 31, listed as
       ``selftest_margin_ff_mismatch`` (RV19).
   * - RV4
     - serious
     - One self-test run took 11 to 13.5 minutes and ``.ci/run`` 28.8
       minutes before the layout was added.
     - Shorter sequencer timing, KLU and reltol 7e-4 in the deck, and the
       extracted cells simulated with their fingers merged
       (``dablna/fingers.py``), which halves the self-test run on the drawn
       core.
     - The time of ``.ci/run`` in the README, the self-test bench's in the
       note "Detector and comparator": on 2026-12-25 a run at tt took 6.2
       minutes and ``.ci/run`` 25.5 minutes on a clean clone. Against a
       run at reltol 1e-4, a 10 ps step and unmerged netlists the deck
       reads ``error_db`` 0.14 dB higher
       (note "Detector and comparator", section "Run time"); the 6 minutes
       and the 0.1 dB stay listed as ``selftest_bench_speed``.
   * - RV5
     - serious
     - At ss_cold the start-up device could not overcome its pull-up, so
       10.3 uA kept flowing into the core and every mirror read 49 % high.
     - The start-up sense device is a 4 um by 1 um copy of the core's NMOS
       (note "Bias start-up stayed on
       after start").
     - ``startup`` bench prints the injector's current after start; own row
       ``startup_off`` (below 1 %) at every corner; planted fault
       ``tests/faults/startup_sense_gate.patch`` must fail it.
   * - RV6
     - serious
     - The M1 and M4 mirrors ran in triode at ss_cold, and M1's current
       spread was not recorded.
     - Wider PMOS mirror units with a VDSAT of 0.14 to 0.23 V (note "M1 and M4
       mirrors in triode").
     - Own rows ``mirror_m1`` and ``mirror_m4`` (50 mV) at every corner;
       M1's current at each corner in the note "LNA core: stack, servo and
       bias".
   * - RV7
     - serious
     - The detector's cascode, its bias and the input follower's sink were in
       triode at ss_cold.
     - The squarer is driven at its source and every stage is biased from a
       Widlar reference (note "Detector and comparator").
     - ``make det-op CORNER=ss_cold`` prints each device's VDS above VDSAT,
       in auto-zero and in hold; on 2026-12-25 the least was 79.7 mV
       (the squarer and its replica), every other device 128 mV or more;
       at ff_hot the least was 27.2 mV (the diode xbias_in), then 61.4 mV
       (the first preamp pair);
       ``make det-cross`` at every corner and crossing.
   * - RV8
     - serious
     - The IIP3 came from one level 1.7 dB into compression.
     - Two levels, -45 and -40 dBm, with slope checks (note "Linearity of
       the receive path").
     - ``iip3`` bench and ``make iip3``; ``tests/test_iip3.py``.
   * - RV9
     - serious
     - A stopped CLK during a run left every self-test enable on with EN low.
     - Every self-test enable is gated by the TEST level, and a run ends when
       TEST falls.
     - ``make test-rtl`` case that stops CLK and lowers TEST mid-run;
       ``powerdown`` bench ends a run by TEST with CLK stopped (own row
       ``powerdown_after_selftest``).
   * - RV10
     - serious
     - The detected level drifted by 1 to 6 mV within the bypass search, and
       GAIN against S21 was not printed.
     - The held squarer gate, whose integration error drifted under the tone,
       is gone with the source-driven squarer (note "Detected level drifted
       under the tone in the self-test deck").
     - The selftest measurement prints ``gain_error_db`` (own row
       ``selftest_gain``, 2 dB) beside ``error_db``, and fails a run when a
       one-code step departs from 1 dB by more than 0.5 dB
       (``tests/test_selftest.py``).
   * - RV11
     - serious
     - FAIL and RANGE were never high in a co-simulated run.
     - The Icarus testbench also runs through the co-simulation wrapper.
     - ``make test-rtl`` and the ``logic`` bench run it twice; a copy of the
       wrapper with FAIL and RANGE swapped failed 2132 of the 445183 checks
       (note "Self-test sequencer").
   * - RV12
     - serious
     - A TEST edge after reset but before CLK starts was never seen.
     - A request flop clocked by TEST, cleared by reset and at the start of a
       run.
     - ``make test-rtl`` case with CLK stopped at the TEST edge; the rule is
       in the README's ports table.
   * - RV13
     - minor
     - A doc quoted a check count that the run did not print.
     - Figures in the docs name the run that printed them.
     - The sequencer note quotes ``checks = 448463`` from
       ``signoff sim signoff/dablna.toml logic --corner tt --samples 0`` as
       it stands.

Findings on the whole IP
------------------------

The drawn and extracted core, the sequencer's testbench around the model and
its routed block were read against their own runs. Each finding below held.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - RV14
     - minor
     - The extracted core has about 1 dB more gain at 8 GHz than the
       schematic, and the IIP3 at tt fell to -12.17 dBm against the
       stretch row's -12 dBm.
     - L5 at 1.6 nH instead of 2.0 nH, which gave -11.64 dBm with the
       two-tone gain within 0.1 dB (note "Linearity of the receive path",
       section "On the extracted core").
     - ``iip3`` bench on the extracted core; ``sparam`` and ``noise`` at
       every corner with the new L5.
   * - RV15
     - serious
     - Icarus applies an asynchronous reset only on an edge of ``rst_n`` or
       ``clk``, so a reset test that holds ``rst_n`` low from time zero
       with CLK stopped reads unknown outputs whatever the RTL does.
     - The reset test starts with every input unknown, lowers ``rst_n``
       after time zero and counts every X or Z output bit at 149 points
       (note "Self-test sequencer", section "Verification").
     - ``logic`` bench (locked ``logic_reset``); a copy of the sequencer
       without the reset of ``gain`` read 95 unknown bits.
   * - RV16
     - serious
     - The sequencer's own testbench ran on a behavioural level alone, so
       no case tied its codes to the self-test path's attenuator steps and
       crossing level.
     - ``dablna.logic_cases`` writes 1217 cases from the model of the
       self-test path (gains inside and outside the code range, both limit
       orders, TEST mid-run and falling, EN toggling, CLK stopping).
     - ``logic`` bench (locked ``logic_failures`` and ``logic_checks``);
       planted fault ``tests/faults/trial_bit_not_cleared.patch`` read
       ``failures = 63787``; ``tests/test_logic_cases.py``.
   * - RV17
     - minor
     - In the stock flow the platform's routing tracks miss the cells'
       grid, and decap cells placed before detailed routing break it.
     - Tracks on the cells' pitch (``flow/make_tracks.tcl``) and fill
       cells only (notes "Sequencer flow", section "Settings", and
       "Sequencer flow: routing tracks and decap fill").
     - ``flow`` bench (locked ``flow_route``, 0 violations).
   * - RV18
     - minor
     - The hold slack of the routed sequencer at the fast corner is
       0.099 ns, at the margin that the flow's repair aims at.
     - None needed; the row is met with the 5 % derate in the SDC.
     - ``flow`` bench (locked ``flow_hold_fast``).
   * - RV19
     - serious
     - The comparator's own offset at ff_cold has a sigma of 4.32 mV over 8
       samples, a fifth of the 22 mV threshold, which auto-zero does not
       reach. It sets the spread of the crossing under mismatch (sigma
       0.99 dB), so five of sixteen samples at the fast corners end 2 or 3
       codes from 31.
     - None taken. Five resizings of the StrongARM gave at best 1.4 times
       less referred to the detector, and the best of them loads the stores
       (note "Detector and comparator", section "Mismatch at the fast
       corners", and note "Comparator offset sets the crossing spread at
       the fast corners").
     - ``signoff sim benches/blocks/detector.toml det_cmp --corner ff_cold
       --samples 8``, ``make det-cross CORNER=ff_cold SAMPLES=8`` and ``make
       selftest-mismatch``; listed as ``selftest_margin_ff_mismatch``.
   * - RV20
     - serious
     - ngspice 45 gives a resistor with ``temp=16.85`` the noise of 317 K at
       every circuit temperature, so the noise bench of the locked nf row
       read about 0.2 dB high.
     - A noiseless source in the noise bench and the model bench, with the
       source's noise at 290 K added in the measurement (note "Source
       resistor at 317 K in the noise runs").
     - ``tests/test_noise.py`` with a matched pad at 290 K in ngspice; the
       model bench's ``nf_error_db`` (below 0.01 dB at every corner); the
       ``noise`` bench at every corner.
   * - RV21
     - minor
     - The model's S21 enters every part with its own simulated admittance,
       so the locked model row checks that the netlist is read completely
       and stamped right more than it checks a simplification. The textbook
       second stage reads 0.62 to 0.69 dB below the transistors'.
     - The bench prints the closed-form second stage and follower beside
       the transistors, and the note says what the row checks (note "Model
       of the receive path and the self-test", section "Results per
       corner").
     - ``model`` bench at every corner (locked ``model``);
       ``tests/test_model.py`` for the closed forms; planted fault
       ``tests/faults/ls_decimal_slip.patch``, under which the model's S21
       at 8 GHz fell from 18.95 to 13.78 dB with the transistors' from
       18.95 to 13.75 dB.
   * - RV22
     - minor
     - The drain noise that the PSP operating point reports (``sid``) is 3
       to 15 % below the noise at a device's terminals at 8 GHz, so a hand
       NF built on it reads low.
     - The model takes each device's noise from a noise run of its copy at
       the corner.
     - ``model`` bench (``m1_drain_noise_over_sid`` and the others).
   * - RV23
     - minor
     - In the LNA search the LNA's gain is 0.7 to 1.2 dB above its S21, and
       S_T loses 0.6 to 1.2 dB more than S_B. The self-test's accuracy rests
       on these two terms cancelling, which R_TERM sets.
     - None needed at the five corners; the model prints both terms.
     - ``model`` bench (``selftest_code_error`` 0 at four corners and -1 at
       ss_hot); ``selftest`` rows at every corner.
   * - RV24
     - minor
     - The model's LNA code at ff_cold is 27, 4 codes from 31, and a tone
       0.5 dB stronger or a threshold 3 mV lower would leave it 3 codes
       from the top.
     - None taken; the transient self-test keeps 5 codes there.
     - ``make model-selftest`` (note "Model of the receive path and the
       self-test", section "Self-test record"); own row
       ``selftest_margin``.
   * - RV25
     - minor
     - The power-down bench stopped on a time step too small at the
       crossing ff_hot_low after L5 became 1.6 nH.
     - 1 Tohm from every node to ground in the deck (note "Power-down bench
       stopped on a time step too small").
     - ``make crossings``; ``powerdown`` bench at every corner.
   * - PD1
     - serious
     - Power-down current counted VDD only; the sequencer's cells leak
       3.0 uA into VDDD at ff_hot.
     - Two-device M4, a switch in Mb's drain, a buf_1 clock tree: 3.48 uA,
       still open (pending).
     - ``powerdown`` bench, gate-level sequencer on VDDD.


Findings on the signed-off circuit
----------------------------------

The circuit that first read SIGNOFF PASS on the drawn and extracted core was
read again with mismatch samples and with every device's operating point.
RS1 to RS4, RS8 and RS9 are closed below. RS5 to RS7 and RS10 to RS12 are
not covered here; they are the next repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - RS1
     - serious
     - Over 12 mismatch samples at ss_hot VB2's room under VDD spans 0.37
       to 61 mV, so the servo leaves regulation in 3 samples, and M1's
       margin spans 36.9 to 65.5 mV.
     - M2 at 60 fingers of 1.33 um, for a lower VGS, and M1's current
       from a copy held at its own drain voltage (RS2), so that the servo
       holds M1's drain where the copy's is.
     - Own rows ``vb2_room`` and ``saturation_m1_corners`` over 8 samples
       at ss_hot and ff_hot, ``vb2_room_other`` and
       ``saturation_m1_other`` at the other corners; locked saturation rows
       over 8 samples at ss_cold.
   * - RS2
     - serious
     - M1's 60 fingers take their current from one 2 um diode finger at
       VDS = VGS, so M1's current spreads 3.57 to 4.76 mA at ss_hot; the
       follower hangs on one 1 um finger the same way.
     - Eight fingers of M1 in four devices under eight of M2 form a diode
       through M2's copy, so the copy runs at M1's drain voltage that the
       VB2 servo holds; the follower's sink takes its bias from a loop
       around two fingers of M3 over two of M4 (VB4). The constant-gm pairs
       doubled in area and current (note "M1's current spread over
       mismatch samples").
     - Own row ``m1_current_spread`` (sigma over mean of M1's current, 8
       samples at tt); 3.02 % over 36 samples on the schematic; ``make
       lna-op`` at ss_cold and ff_hot (note "LNA core: stack, servo and bias",
       section "Operating point").
   * - RS3
     - serious
     - 12.16 mW at tt and 19.46 mW at ff_hot; the follower at 6 mA for the
       IIP3 stretch row and a 0.5 k across L5 burning the gain it gave.
     - Stack about 3.4 mA at tt with its copy at 0.45 mA, the follower at
       2 mA, no resistor across L5. The IIP3 stretch row was tried inside
       the budget and stays unmet (note "Linearity of the receive path",
       section "Inside the power budget").
     - Own rows ``power_tt`` (7.5 mW at tt) and ``power_corners`` (15 mW
       at the other corners); locked ``power``.
   * - RS4
     - serious
     - S21 tilts 3.6 dB across the band at tt, and S22 is -6.2 dB at
       ff_hot.
     - 400 ohm across L3, L5 at 1.25 nH above the band centre with 1.2 k
       across it, Lg at 2.2 nH, Lout at 1.8 nH with the follower at gm +
       gmb near 20 mS (note "Band tilt on the extracted core").
     - Own rows ``s21_ripple`` (2 dB) and ``s22`` (-10 dB) at every corner
       from the ``sparam`` bench.
   * - RS8
     - minor
     - The operating-point probes in the sparam and startup benches drew
       their own mismatch.
     - ``mm_ok=0`` on every probe device of the benches.
     - ``sparam`` and ``startup`` benches over samples.
   * - RS9
     - minor
     - The copies of M1 were plain sg13_lv_nmos tiles with rfmode 0 at the
       west end of M1's array.
     - Every copy of an RF device is drawn with sg13_lv_rfnmos at that
       device's finger size in the middle of its array, and the copies of
       M4 with M4's generator; the cells' comments say where.
     - LVS of the drawn core (``signoff run signoff/core.toml``) and the
       layout note.
