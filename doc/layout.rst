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
     - two halves of 30 fingers each, of 2 um (M1) and 1.33 um (M2)
   * - lna_stack
     - M1R, M2R
     - sg13_lv_rfnmos
     - eight fingers each, between the halves of the device they copy
   * - lna_stack
     - C2
     - cap_cmim
     - 2 by 2 units of 20 um
   * - lna_stack
     - C3
     - cap_cmim
     - 3 by 3 units of 21.07 um on one Metal5 and one TopMetal1 sheet
   * - lna_stack
     - RB1, RB2, RD1, R3R
     - rppd, ``bar 0``
     - straight, as in the schematic
   * - lna_buffer
     - M3, M3R
     - sg13_lv_rfnmos
     - two halves of 20 fingers of 1.8 um, the two-finger copy between them
   * - lna_buffer
     - M4, M4R over M4S, M4RS
     - sg13_lv_nmos at 0.2 um, guard ring
     - two rows sharing a guard ring, each two halves of 20 fingers of 1 um
       with the two-finger copy between them; Metal4 stripes join each upper
       source strap to the lower drain strap under it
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
     - rppd, rsil, cap_cmim
     - resistors under and beside the NMOS row, capacitors over the PMOS row

The generator keeps a cap_cmim under 30 um a side, so C2, C3 and Cout are
arrays of equal units. LVS compares their total area.

Magic writes rppd without EXTBlock (111/0), so ``layout/extblock.py`` adds it
over each rppd body (poly resistor under SalBlock) and its contact heads after
Magic has run. The rsil part of the constant-gm resistor comes with its own
EXTBlock. The generator draws no bends, so that rsil is one straight 108 um
bar, as the schematic writes it, and it has no guard ring, because the
generator's ring stands closer to its EXTBlock than EXTB.c allows.

Wiring
------

Over every multi-finger transistor of lna_stack and lna_buffer, two Metal3
straps run along the fingers: the drains on the upper one and the sources on
the lower one, each column tied to its strap by one Via2 on the generator's
Metal2. The gates are joined by the generator's Metal2 bars. Straps leave the
devices on Metal3 and Metal4, and reach the top plates of the MIM capacitors on
TopMetal1.

The copies sit inside the arrays of the devices that they copy. M1 is drawn
as two halves of 30 fingers with the eight fingers of M1R between them, and
M2 above it the same way with M2R over M1R, so that each copy sees the same
neighbours, gradients and guard ring as its device. R3R stands in the
channel between the two rows and joins M1R's drain to M2R's source directly.
In lna_buffer M4R sits between the halves of M4 and M3R between those of M3,
straight above M4R, so that s3r is one short Metal3 strap. Each copy is one
call of its device's own generator at the same finger width and length, so
M1R and M2R are RF devices with rfmode 1 like M1 and M2.

lna_bias is drawn as tiles. Each transistor is split into one-finger tiles
of equal size and each tile's drain, gate and source rise straight to their
nets' tracks in one channel of Metal4 tracks that runs between the PMOS row
above and the NMOS row below: on Metal3 from the row above, on Metal5 from the
row below. The script checks that no two risers of different nets come within
the space rule on one layer before it draws them, and each track runs only
from its first riser to its last one, or on to the cell's edge for a port.
Matched groups are interdigitated between dummies: the PMOS mirror bank
(mirror outputs around the core's diode), the VB4 loop's loads as A B B A,
the servo pair as A B B A in a well of its own on ``tail``, and the
constant-gm pair as B B A B B twice with the unit copies of A in the middle.

Every place is worked out from the device sizes, so a new size is an edit of
one line and a run.

lna_core
--------

``draw_core`` places lna_bias 7 um west of lna_stack with its vb1 pin level
with the stack's, and lna_buffer under lna_stack with M3's gate under M2's
drain strap, and draws the straps between them, Metal4 across and Metal5
along, one lane each. The stack's sense pin joins the vb1 strap. No check reads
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
     - 25.0
     - 1.5
     - 8
   * - vb1 and the stack's sense pin
     - 12.3
     - 0.75
     - 5
   * - vb2 and the servo sense
     - 23.8
     - 1.45
     - 5
   * - vb4
     - 80.4
     - 4.9
     - 6
   * - d1r
     - 17.1
     - 1.0
     - 2
   * - sense4
     - 72.0
     - 4.4
     - 6

Sign-off
--------

``signoff/core.toml`` is the core's configuration of kind analog, with the
specification's five corners and one row on the core alone. Its bench,
``benches/core_sparam.sp``, holds lna_core with lna_input, the Q 10 inductors
(Ls 0.16 nH, L3 2.3 nH, L5 1.25 nH with RD2 across it, Lout 1.8 nH, as in
dablna_analog), rf_pad at both ports and 50 ohm ports, with the enables of
lna_bias tied to the rails as in receive mode. It leaves out the self-test
loads at RFOUT.

``signoff/dablna.toml`` simulates every row on the same three extracted
cells. Magic extracts each transistor finger by finger, and with the first
layout the self-test bench ran 23.7 minutes at tt on Magic's netlists.
``make pex`` writes the netlists that both configurations' benches use:
``signoff extract`` of each cell, with every group of fingers that share
their gate, bulk, diffusion nets and sizes written as one instance with
``m`` by ``dablna/fingers.py``, which keeps their total diffusion area and
perimeter on each net. The kit draws w and l once an instance under
mismatch, so a merged group takes one draw, the cautious side for the
copies, which the schematic writes as four two-finger instances. ``tests/test_fingers.py`` checks it on netlists typed
in. With the first layout, ``signoff sim signoff/dablna.toml sparam noise
--corner tt`` gave S21 14.31 dB, S11 -13.09 dB and NF 3.06 dB to the second
decimal on both netlists, and the self-test bench at tt ran in 7.9 minutes
on the merged one.

The lowest S21 from 6.2 to 9.7 GHz of the core bench, from ``signoff run
signoff/core.toml``:

.. list-table::
   :header-rows: 1

   * - corner
     - S21 (dB)
   * - tt
     - 13.64
   * - ss_cold
     - 11.45
   * - ss_hot
     - 11.90
   * - ff_cold
     - 14.92
   * - ff_hot
     - 15.03

The same run passes drc, lvs and pex on all three cells and reads SIGNOFF
PASS. It reports 12556 um2 and 298 fF of wiring for lna_stack, 2524 um2 and
147 fF for lna_buffer, and 17632 um2 and 1398 fF for lna_bias.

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
     - 1.44
     - 1.34
     - 7.18
   * - Metal3 space beside a wide line
     - 0.24
     - 0.24
     - none
   * - Metal4 space beside a wide line
     - 1.52
     - none
     - 0.30
   * - Metal5 space beside a wide line
     - none
     - none
     - 2.00
   * - Metal5 space beside a 10 um line
     - none
     - none
     - 2.00

Run times
---------

On this machine the whole ``signoff run signoff/core.toml`` took about a
minute on a loaded machine, with its checks in parallel: drc 12 s, lvs 4 s,
pex 3 s, the five corners of the S21 row 29 s and the planted fault 15 s.

Planted fault
-------------

``tests/faults/stack_g2_strap_short.patch`` ends the Metal5 strap from M2's
gate 0.5 um short of the bottom plate of C2. The ``[[fault]]`` entry of
``signoff/core.toml`` rebuilds the layout with it, and lvs of lna_stack must
fail (``signoff run signoff/core.toml --only faults``).
