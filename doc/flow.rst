Sequencer flow
==============

The sequencer ``selftest_seq`` goes from RTL to a routed block through the
kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) at
100 MHz. ``flow/run.sh`` runs the flow's own Makefile from ``$FLOW_HOME`` with
``flow/config.mk`` as the design configuration, in a run folder outside the
repository, and then times the routed design with OpenSTA. Nothing of the
flow is copied into the repository, and the flow writes only into the run
folder. ``make flow`` runs it in ``build/flow``, and the command bench
``flow`` of ``signoff/dablna.toml`` runs it in its own run folder.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog (typedef enum, ``always_ff``)
   * - ``SYNTH_ARGS``
     - ``-noabc``
     - keeps the adders fast
   * - ``CORNERS``
     - slow fast
     - repair sees setup at the slow corner and hold at the fast one
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - ``sg13g2_stdcell_slow_1p08V_125C``, ``sg13g2_stdcell_fast_1p32V_m40C``
     - the kit's slow and fast Liberty
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns
     - room beyond the derate, which the flow reads from the SDC as well
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35 %, 0.60
     -
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the cells' fanout limit of 8 binds the clock tree too
   * - ``CTS_BUF_LIST``
     - ``sg13g2_buf_1``
     - at ff_hot a buf_4 leaks 20 nA and a buf_1 6 nA, and the sequencer's
       current into VDDD counts in the IP's power-down current
   * - ``MAKE_TRACKS``
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3 on Metal2 to Metal5
     -
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - decap cells placed before detailed routing break it
   * - ``NUM_CORES``
     - 2
     -

Constraints
-----------

``flow/selftest_seq.sdc`` holds the constraints of both the flow and the
timing run.

- CLK is a 10 ns clock with 0.1 ns of uncertainty.
- TEST is a clock of its own (10 ns), because its rising edge clocks the
  request flop. TEST reaches the CLK domain only through the two
  synchronisers (``test_meta`` and ``request_meta``) and through the gates
  of the self-test enables, and the request flop is cleared by ``busy`` at
  any time, so CLK and TEST are asynchronous clock groups.
- Every other input arrives 2 ns after CLK, and CMP 3 ns after it, because
  the comparator decides within 2 ns of the strobe that a CLK flop drives.
  Every output is required 2 ns before the next edge and drives 20 fF.
- A derate of 0.95 on early and 1.05 on late paths covers cells and wires.

The timing run (``flow/sta.tcl``) reads the routed design (``6_final.odb``),
the parasitics that OpenRCX extracted from it (``6_final.spef``) and the
SDC, with one corner's Liberty loaded at a time, and prints the worst setup
and hold slack of that corner. Recovery and removal checks of the
asynchronous reset are among them. ``route_violations`` is the larger of
the entries in the detailed router's report (``5_route_drc.rpt``) and its
last count in the routing log. The flow's own ``make lvs`` fails as
installed, so the script does not run it, and no GDS is streamed.

Results
-------

From the flow bench of ``signoff run signoff/dablna.toml`` in ``.ci/run`` on a
clean clone of commit 5203d54 on 2026-12-26, 2.3 minutes for the flow:

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - setup slack, slow
     - 4.174 ns
     - at least 0
   * - hold slack, slow
     - 0.348 ns
     - at least 0
   * - setup slack, fast
     - 5.695 ns
     - at least 0
   * - hold slack, fast
     - 0.089 ns
     - at least 0
   * - violations after detailed routing
     - 0
     - 0
   * - standard cells (without fill)
     - 457, of which 43 flops, 74 buf_1 (ports, fanout and the clock
       tree) and 5 hold buffers
     -
   * - cell area
     - 5821 um^2
     -
   * - core area
     - 14980 um^2
     -

The worst setup path at the slow corner runs from CMP through the search
and result logic into the PASS and FAIL flops. The worst hold path at the
fast corner is a flop that holds its own value (PASS). With only buf_1 in
the clock tree the flow inserted 5 hold buffers after it, and the hold slack
at the fast corner stays near the 0.1 ns margin that its repair aims at.
The same routed design is simulated on the kit's cell netlists for its
current into VDDD in power-down (``make gates``, note "Power-down current
above 2 uA once VDDD is counted").
