Driver edges of 1 to 1.9 ns into gate resistors
===============================================

The first drivers had minimum output stages on every line that fed only gate
resistors. At ss_cold ``tp_drivers`` measured 10-90 % edges of 1.2 ns on
``en_st_t``, 0.9 ns on ``en_term_t`` and up to 1.9 ns on ``code4_t``.

Cause
-----

A line that feeds a gate resistor is a divider of the driver's on
resistance and the resistor. With a minimum driver of a few kohm and two
10 kohm resistors the pin jumped to about 80 % at once and then crept to 90 % only as the
gate capacitance behind the resistors charged.

Fix
---

The gate resistors were raised to 20 kohm, and every output that feeds them
got a driver of a few hundred ohm (1 um NMOS, 4 to 8 um PMOS of 0.2 um). The
PMOS moved to 0.2 um everywhere, which cuts their leakage at ff_hot by four.
Edges are now below 93 ps at every corner, and the gates settle within 8 ns.
