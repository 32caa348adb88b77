Drawn core
==========

The core cells are drawn by ``layout/core.tcl``, a Magic script that places
the kit's device generators (``magic::gencell`` on the ``sg13g2::*_draw``
procedures) and paints the straps between them. ``make layout`` runs it without
a display and writes ``build/layout/lna_stack.gds``, ``lna_buffer.gds`` and
``lna_bias.gds``, and ``lna_core.gds``, which places the three with the
straps between them for the picture and for the straps' lengths.

.. image:: core_layout.png

The picture shows lna_core: lna_bias to the west, lna_stack with C3 over it in
the middle, lna_buffer under lna_stack and its Cout to the east. It is remade
by ``make layout-picture``.

Devices
-------

Each device of lna_stack and lna_buffer is one line at the top of the script,
with the generator and its sizes, so a new size is a one-line edit. ``w`` is
the width of one finger.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - generator
     - drawn as
   * - lna_stack
     - M1, M2
     - sg13_lv_rfnmos
     - 60 and 40 fingers of 2 um, gate ring and guard ring
   * - lna_stack
     - C2
     - cap_cmim
     - 2 by 2 units of 20 um
   * - lna_stack
     - C3
     - cap_cmim
     - 3 by 3 units of 21.07 um on one Metal5 and one TopMetal1 sheet
   * - lna_stack
     - RB1, RB2, RD1, RD2, the replica resistors
     - rppd, ``bar 0``
     - straight, as in the schematic
   * - lna_stack
     - M1 diode, stack replica
     - sg13_lv_nmos
     - one-finger copies beside M1 and M2, a dummy on each side
   * - lna_buffer
     - M3
     - sg13_lv_rfnmos
     - 40 fingers of 2 um
   * - lna_buffer
     - M4 and its diode
     - sg13_lv_nmos, guard ring
     - 120 fingers of 1 um; the diode east of M4 between dummies
   * - lna_buffer
     - Cout
     - cap_cmim
     - 4 units of 18.25 um in a row
   * - lna_bias
     - every transistor
     - sg13_lv_nmos, sg13_lv_pmos
     - one-finger tiles in two rows
   * - lna_bias
     - resistors and capacitors
     - rppd, cap_cmim
     - resistors under the NMOS row, capacitors over the PMOS row

The generator keeps a cap_cmim under 30 um a side, so C2, C3 and Cout are
arrays of equal units. LVS compares their total area.

Magic writes rppd without EXTBlock (111/0), so ``layout/extblock.py`` adds it
over each resistor body and its contact heads after Magic has run.

Wiring
------

Over every multi-finger transistor of lna_stack and lna_buffer, two Metal3
straps run along the fingers: the drains on the upper one and the sources on
the lower one, each column tied to its strap by one Via2 on the generator's
Metal2. The gates are joined by the generator's Metal2 bars. Straps leave the
devices on Metal3 and Metal4, and reach the top plates of the MIM capacitors on
TopMetal1.

The replicas stand beside the devices that they copy, at the same height: in
lna_stack the M1 diode and the stack replica between the resistors and M1 and
M2, each group rising to a channel of its own (under M1, and between M1 and
M2); in lna_buffer M4's diode east of M4. Matching with the device copied is
then a question of a few tens of um, where the first plan had the copies in
lna_bias.

lna_bias is drawn as tiles. Each transistor is split into one-finger tiles
of equal size and each tile's drain, gate and source rise straight to their
nets' tracks in one channel of Metal4 tracks that runs between the PMOS row
above and the NMOS row below: on Metal3 from the row above, on Metal5 from the
row below. The script checks that no two risers of different nets come within
the space rule on one layer before it draws them, and each track runs only
from its first riser to its last one, or on to the cell's edge for a port.
Matched groups are interdigitated between dummies: the PMOS mirror bank
(mirror outputs around the core's diode), the servo pair as A B B A in a well
of its own on ``tail``, and the constant-gm pair as B B A B B.

Every place is worked out from the device sizes, so a new size is an edit of
one line and a run.

lna_core
--------

``draw_core`` places lna_bias 7 um west of lna_stack and lna_buffer under
lna_stack with M3's gate under M2's drain strap, and draws the straps
between them, Metal4 across and Metal5 along, one lane each. No check reads
lna_core. The lengths that ``make layout`` prints set the wire loads that
``cells/lna_core.spice`` keeps beside the extracted cells, at about
0.061 fF/um (the kit's Magic rules for a 0.3 um Metal4 line):

.. list-table::
   :header-rows: 1

   * - strap
     - length (um)
     - from the length (fF)
     - in lna_core (fF)
   * - d2, M2's drain to M3's gate
     - 35.8
     - 2.2
     - 8
   * - vb1
     - 25.7
     - 1.6
     - 5
   * - vb2 and the servo sense
     - 26.9
     - 1.6
     - 5
   * - vb4
     - 91.0
     - 5.6
     - 6
   * - d1r
     - 22.0
     - 1.3
     - 2

Sign-off
--------

``signoff/core.toml`` is the core's configuration of kind analog, with the
specification's five corners and one row on the core alone. Its bench,
``benches/core_sparam.sp``, holds lna_core with lna_input, the Q 10 inductors
(Ls 0.125 nH, L3 2.68 nH, L5 1.6 nH, as in dablna_analog), rf_pad at both
ports and 50 ohm ports, with the enables of lna_bias tied to the rails as in
receive mode.

``signoff/dablna.toml`` simulates every row on the same three extracted
cells. Magic extracts each transistor finger by finger, so M4 alone is 120
instances, and the self-test bench ran 23.7 minutes at tt with Magic's
netlists. ``make pex`` writes the netlists that both configurations' benches
use: ``signoff extract`` of each cell, with every group of fingers that share
their gate, bulk, diffusion nets and sizes written as one instance with
``m`` by ``dablna/fingers.py``, which keeps their total diffusion area and
perimeter on each net. ``tests/test_fingers.py`` checks it on netlists typed
in. On ``signoff sim signoff/dablna.toml sparam noise --corner tt`` both
netlists gave S21 14.31 dB, S11 -13.09 dB and NF 3.06 dB to the second
decimal, and the self-test bench at tt ran in 7.9 minutes.

The lowest S21 from 6.2 to 9.7 GHz of the core bench, from ``signoff sim
signoff/core.toml core_sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 2``:

.. list-table::
   :header-rows: 1

   * - corner
     - S21 (dB)
   * - tt
     - 14.77
   * - ss_cold
     - 12.17
   * - ss_hot
     - 13.59
   * - ff_cold
     - 15.18
   * - ff_hot
     - 15.99

``signoff run signoff/core.toml`` passes drc, lvs and pex on all three cells.
It reports 13859 um2 and 261 fF of wiring for lna_stack, 3460 um2 and
223 fF for lna_buffer, and 8874 um2 and 686 fF for lna_bias.

Our own rule check
------------------

``layout/rules.py`` measures two of the kit's rules with KLayout, taking the
layer numbers from the kit's layer table (``sg13g2.lyp``):

- LU.b: the farthest distance from any N+ active outside NWell to a contacted
  pSD tie outside NWell, at most 20 um;
- the space beside a wide line: 0.22 um on Metal1 beside lines wider than
  0.3 um, 0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um, both
  over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on
  TopMetal2 beside lines wider than 5 um over a run above 50 um.

It prints the worst distance of each rule and the number of violations for
each cell, and exits non-zero on a violation or a layout that it cannot read.
A space is ``none`` where no wide line has a neighbour within ten times the
rule's space. ``make layout-rules`` runs it in ``make test``, and
``tests/test_layout_rules.py`` checks it on layouts that the test draws, one
clean and one with a single violation of each rule.

Figures from ``make layout-rules`` (all others ``none``, no violation):

.. list-table::
   :header-rows: 1

   * - figure
     - lna_stack (um)
     - lna_buffer (um)
     - lna_bias (um)
   * - LU.b tie distance
     - 5.54
     - 3.79
     - 4.16
   * - Metal3 space beside a wide line
     - 0.25
     - 0.25
     - none
   * - Metal4 space beside a wide line
     - 0.30
     - 0.30
     - 0.30
   * - Metal5 space beside a wide line
     - 1.37
     - none
     - 2.00
   * - Metal5 space beside a 10 um line
     - none
     - none
     - 2.00

Run times
---------

On this machine ``make layout`` takes 5.8 s for the four cells, ``make
layout-rules`` 2.7 s, and the whole ``signoff run signoff/core.toml`` 18 s,
with its checks in parallel: drc 9 s, lvs 1 s, pex 1 s, the five corners of
the S21 row 10 s and the planted fault 8 s.

Planted fault
-------------

``tests/faults/stack_g2_strap_short.patch`` ends the Metal5 strap from M2's
gate 0.5 um short of the bottom plate of C2. The ``[[fault]]`` entry of
``signoff/core.toml`` rebuilds the layout with it, and lvs of lna_stack must
fail (``signoff run signoff/core.toml --only faults``).
