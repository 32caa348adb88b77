Drawn core
==========

The core cells are drawn by ``layout/core.tcl``, a Magic script that places
the kit's device generators (``magic::gencell`` on the ``sg13g2::*_draw``
procedures) and paints the straps between them. ``make layout`` runs it without
a display and writes ``build/layout/lna_stack.gds`` and
``build/layout/lna_buffer.gds``. lna_bias is not drawn yet, so the core's
configuration lists it without a layout and simulates its schematic.

.. image:: core_layout.png

The picture shows lna_stack (left) and lna_buffer (right). It is remade by
``make layout-picture``.

Devices
-------

Each device is one line at the top of the script, with the generator and its
sizes, so a new size is a one-line edit. ``w`` is the width of one finger.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - generator
     - drawn as
   * - lna_stack
     - M1, M2
     - sg13_lv_rfnmos
     - 40 and 32 fingers of 2 um, gate ring and guard ring
   * - lna_stack
     - C2
     - cap_cmim
     - one 29.9 um square
   * - lna_stack
     - C3
     - cap_cmim
     - 3 by 3 units of 21.07 um on one Metal5 and one TopMetal1 sheet
   * - lna_stack
     - RB1, RB2, RD1, RD2
     - rppd, ``bar 0``
     - straight, as in the schematic
   * - lna_buffer
     - M3
     - sg13_lv_rfnmos
     - 20 fingers of 2 um
   * - lna_buffer
     - M4
     - sg13_lv_nmos, guard ring
     - 40 fingers of 1 um
   * - lna_buffer
     - Cout
     - cap_cmim
     - 2 by 2 units of 18.25 um

The generator keeps a cap_cmim under 30 um a side, so C3 and Cout are arrays of
equal units. LVS compares their total area, which is within 0.03 % of the
schematic. The units add about 1.6 % of perimeter capacitance to C3, which only
grounds node X.

Magic writes rppd without EXTBlock (111/0), so ``layout/extblock.py`` adds it
over each resistor body and its contact heads after Magic has run.

Wiring
------

Over every multi-finger transistor, two Metal3 straps run along the fingers:
the drains (even columns) on the upper one and the sources (odd columns) on the
lower one, each column tied to its strap by one Via2 on the generator's Metal2.
The straps are 0.25 um apart where they are wider than 0.39 um. The gates are
joined by the generator's Metal2 bars. Straps leave the devices on Metal3 and
Metal4, and reach the top plates of the MIM capacitors on TopMetal1. Substrate
ties are the generators' guard rings, plus one tap row under C3 that ties its
bottom plate to vss.

In lna_stack, M2 sits above M1. The gate feeds RB1 and RB2 and the load RD2
stand to the west, each placed so that the head which meets its net is level
with that net. RD1, the x and d1 buses and C2 follow to the east, and C3 covers
the top. lna_buffer has M3 above M4 and Cout to the east. Every place is worked
out from the device sizes, so a new size is a one-line edit. This was tried
with M1 at 48 fingers of 2.5 um, M2 at 60 fingers, RB1 14 um long, RD1 and RD2
of other sizes, a 25 um C2, C3 as 3 by 2 units of 25 um and M4 at 30 fingers of
1.5 um, with the schematics changed to match: drc, lvs and our own rule check
passed unchanged.

Every port is labelled on a metal shape of the cell's top:

.. list-table::
   :header-rows: 1

   * - cell
     - Metal1
     - Metal2
     - Metal3
     - Metal4
     - Metal5
   * - lna_stack
     - ``vss``
     - ``g1 vb1 vb2 vdd``
     - ``s1 d1 d2``
     - ``x``
     -
   * - lna_buffer
     - ``vss``
     - ``in vb4``
     - ``vdd``
     -
     - ``out``

Sign-off
--------

``signoff/core.toml`` is the core's configuration of kind analog, with the
specification's five corners and one row on the core alone. Its bench,
``benches/core_sparam.sp``, holds lna_core with lna_input, the Q 10 inductors
(Ls 0.19 nH, L3 3.17 nH, L5 2.08 nH), rf_pad at both ports and 50 ohm ports,
with the enables of lna_bias tied to the rails as in receive mode. The wire
loads of lna_core itself stay until the core's top level is drawn.

The lowest S21 from 6.2 to 9.7 GHz, with lna_stack and lna_buffer extracted
(capacitance only) and lna_bias as schematic, from ``signoff sim
signoff/core.toml core_sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 2``:

.. list-table::
   :header-rows: 1

   * - corner
     - S21 (dB)
   * - tt
     - 17.15
   * - ss_cold
     - 17.99
   * - ss_hot
     - 15.13
   * - ff_cold
     - 19.52
   * - ff_hot
     - 17.55

The same bench on the schematics (``--schematic``) gives 16.47 dB at ss_cold
and 15.82 dB at ff_hot. The operating points are the same in both, since the
extraction adds capacitance only.

``signoff run signoff/core.toml`` passes drc, lvs and pex on both cells. It
reports 8543 um2 and 173 fF of wiring for lna_stack, and 2743 um2 and 101 fF
for lna_buffer. The S21 row is held open while lna_bias has no layout.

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
   * - LU.b tie distance
     - 1.44
     - 1.44
   * - Metal3 space beside a wide line
     - 0.25
     - 0.25
   * - Metal5 space beside a 10 um line
     - 3.50
     - none

Run times
---------

On this machine ``make layout`` takes 1.3 s, ``make layout-rules`` 1.2 s, and
the whole ``signoff run signoff/core.toml`` 15 s, with its checks in parallel:
drc 12 s, lvs 1 s, pex 1 s, the five corners of the S21 row 10 s and the
planted fault 3 s.

Planted fault
-------------

``tests/faults/stack_g2_strap_short.patch`` ends the Metal5 strap from M2's
gate 0.5 um short of the bottom plate of C2. The ``[[fault]]`` entry of
``signoff/core.toml`` rebuilds the layout with it, and lvs of lna_stack must
fail (``signoff run signoff/core.toml --only faults``).
