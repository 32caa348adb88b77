Power-down current above 2 uA once VDDD is counted
==================================================

The power-down bench read the current into VDD alone, with the sequencer as
RTL under d_cosim, which draws nothing from any supply, and gave 1.40 uA at
ff_hot. VDDD is a supply pin of the IP. With the sequencer as the flow routes
it, simulated on the kit's cell netlists on VDDD, the same bench
(``signoff sim signoff/dablna.toml powerdown --corner ff_hot``, extracted
core, 2026-12-26) gave:

.. list-table::
   :header-rows: 1

   * - part
     - before
     - after the changes below
   * - VDD, analog blocks
     - 1.40 uA
     - 0.79 uA
   * - VDDD, sequencer, idle after a receive burst
     - 2.97 uA
     - 2.63 uA
   * - VDDD, sequencer, a run held with CLK stopped
     - 3.03 uA
     - 2.69 uA
   * - sum (the larger VDDD state)
     - 4.43 uA
     - 3.48 uA

Cause
-----

At ff_hot an sg13_lv NMOS leaks 1.8 nA/um at 0.13 um and 8 to 12 nA/um at
0.4 to 2 um with 1.26 V across it and its gate at its source: its threshold
falls as the channel grows longer. The PMOS leaks 4.1 nA/um at 0.13 um and
1.0 nA/um at 0.2 um (``make mos-leak CORNER=ff_hot``). In the analog blocks
the two largest leaks were the follower's sink M4 (40 um at 0.4 um, 0.43 uA
through M3 and M4) and the constant-gm device Mb (32 um at 2 um, 0.31 uA),
each alone with the whole supply across it (``make lna-op CORNER=ff_hot``,
power-down). The sequencer's 464 standard cells as first routed, all at
0.13 um, leak 3.0 uA: the 43 flops about 0.86 uA, the clock tree's fifteen buf_4
0.30 uA, the 59 buf_1 (mostly port buffers) 0.33 uA, the twelve hold
buffers 0.16 uA, and the gates the rest (one VDDD source per cell in a
scratch copy of the routed netlist, 80 ns after reset, at ff_hot; that copy
and its deck were not kept).

Attempts
--------

1. Analog blocks. M4 and its copy became two 0.2 um devices in series with
   both gates on VB4; with VB4 at VSS the node between them rises and holds
   the upper one below threshold. Mb got a 16 um switch in its drain, open
   while the core is off. VDD fell from 1.40 uA to 0.79 uA. In receive the
   switch lowers M1's current by 1 to 2 %, and S21 at ss_cold falls by
   0.2 dB (scratch copies of the cells, ``signoff sim ... sparam
   --schematic`` at tt and ss_cold, not kept; the whole run of 5203d54 gives
   M1 2.18 mA and S21 11.06 dB at ss_cold against 2.23 mA and 11.28 dB
   before). The composite M4 made the wake-up 8 to 16 ns slower (101.5 ns at
   ss_cold against the 100 ns stretch row); CD4 at 24 um in place of
   25.8 um gives 94.0 ns there and 111.7 ns at ss_hot, with the VB4 loop's
   phase margin at least 47.2 degrees (``signoff sim signoff/dablna.toml
   servo wakeup``, extracted core, 2026-12-26; 20 um gave 39.8 degrees at
   ff_cold). Tried and left: M4 at 0.13 um
   or 0.2 um alone (the VB4 loop's phase margin fell to 44.3 and 41.4
   degrees at ff_hot and ff_cold), and VB2 parked at VSS in power-down,
   which cut the stack's 0.22 uA to 0.05 uA but made the wake-up at ss_cold
   129 ns against the 100 ns of the stretch row (each from scratch copies
   of the cells, ``signoff sim ... sparam servo wakeup pd_split
   --schematic``, 2026-12-26, not kept).
2. Clock tree of the flow. Only sg13g2_buf_1 in the tree: 457 cells, the
   hold buffers down from 12 to 5, VDDD from 3.03 uA to 2.69 uA, with the
   hold slack at the fast corner 0.089 ns. Tried and left: no port buffers
   or input buffers only (OpenROAD's clock tree step stops with signal 11 on
   the TEST clock net), and ABC's area script (484 cells), each from the
   flow run into a scratch folder with a copy of ``flow/config.mk``, not
   kept.
3. The sequencer's leakage alone stays above 2 uA at ff_hot with every cell
   of the present RTL powered. What meets the row is a sequencer whose state
   machine, counters and search registers sit on a switched rail, with only
   the result bits, the TEST edge capture and the EN path on VDDD; that
   changes the sequencer's structure and its timing at the start of a run,
   and is not built. The row stays in ``signoff/pending`` with 3.48 uA.
