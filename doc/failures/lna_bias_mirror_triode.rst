M1 and M4 mirrors in triode
===========================

The first circuit built its mirrors from a 4 um by 1 um PMOS diode whose
overdrive reached 0.47 V at ff_hot. Each mirror output then needed 0.39 V of
VDSAT, and its 4 um series switch dropped up to 0.17 V more. At ff_hot the
M1 mirror xmi1 sat 20.8 mV inside triode, and at ss_cold it had 48 mV left
(an ``op`` deck printing every device's ``[vds]`` and ``[vdss]``, the form
that ``make lna-op`` now runs, at both corners, after the start-up fix).

Fix: the core's PMOS pair and every mirror output are four times wider at the
same current, so their VDSAT is 0.14 to 0.23 V over the corners, and the
series switches of the M1 and M4 mirrors are 16 um wide, with at most 49 mV
of drop. The PMOS pair sets the mirrors' overdrive but not the reference
current, which the NMOS pair and the resistor set. ``signoff sim
signoff/dablna.toml sparam`` at the five corners then gave xmi1 170 to 422 mV
and xmi4 148 to 407 mV above VDSAT (``op_mi1_margin_mv``,
``op_mi4_margin_mv``), lowest at ss_hot.
