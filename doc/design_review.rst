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
     - rf_term, 50 ohm of rppd at RFOUT, on only in self-test.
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
       the gain above range. The locked logic rows wait for the logic bench
       around the model, which is not built yet.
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
       50 ohm, so each search sees a 50 ohm source behind its switch.
     - ``make tp-pad`` and ``make tp-switch``; ``selftest`` row.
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
