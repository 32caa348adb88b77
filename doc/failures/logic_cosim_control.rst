Smoke bench printed wrong results from its control section
==========================================================

The first run of the sequencer's smoke bench simulated correctly but printed
``done = 1.2`` and no codes or gain, and it left files named ``half`` and
``half)`` in the run folder.

Cause
-----

- In the ngspice control language ``>`` redirects output, so
  ``let done = v(done)[last] > half`` wrote a file and set ``done`` to the
  voltage.
- The control language has no ``round`` function.
- A ``.param`` such as ``vddd`` is not a vector in the control section, and
  ``meas ... when v(strobe)=half`` takes a number, not a vector name.

Fix
---

The bench compares with ``gt``, rounds with ``floor(x + 0.5)``, takes the
logic supply from a source node (``v(vdig)``), and passes values to ``meas``
as ``$&half``. It then printed the codes 21 and 8 and a gain of 13.
