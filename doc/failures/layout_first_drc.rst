First drawn core failing the kit's DRC
======================================

The first lna_stack and lna_buffer from ``layout/core.tcl`` failed drc in
``signoff run signoff/core.toml --only drc,lvs``, and lna_buffer also failed lvs
on its ports:

- M2.d, Metal2 area under 0.144 um2, at the heads of RB1 and RB2, where vb1 and
  vb2 are labelled;
- M2.d at a Via1 to Via2 stack beside M4, whose Metal2 was the via's own;
- M1.b, Metal1 notch, where the vss label's pad sat on the 0.16 um Metal1 of
  M4's guard ring;
- lvs: the ports in, vb4 and vss had no label on a shape of the top cell, since
  they were placed on the generators' own metal inside the device cells.

Cause
-----

An rppd head from the generator carries 0.133 um2 of Metal2, enough only when a
wire joins it. A via stack leaves each middle metal as small as the via. Labels
count only on shapes that the top cell owns.

Fix
---

Each port label now sits on a pad of its own metal in the top cell, 0.4 um
square on the resistor heads and placed on the 0.6 um Metal1 strap, not the
ring, for vss. Every middle metal of a via stack gets a 0.4 um square pad.
Both cells now pass drc, lvs and pex.
