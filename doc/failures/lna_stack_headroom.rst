Stack out of headroom at the hot corners
========================================

On the first circuit, after the start-up fix, M1's drain sat 20.4 mV inside
triode at ff_hot and 16.2 mV above VDSAT at ss_hot, with VB2 only 34 mV under
VDD there (``signoff sim signoff/dablna.toml sparam --corner ff_hot`` and
``--corner ss_hot``, ``op_m1_margin_mv`` and ``op_vb2_room_mv``). M2 had over
500 mV of spare VDS at both corners.

Widening the bias mirrors made it worse. The mirrors then delivered their
full current at ss_hot, M1 went from 3.54 to 4.03 mA, and the first stack
sizes kept 3.6 mV on M1 and 6.3 mV of VB2 room at ss_hot (``make lna-op
CORNER=ss_hot`` on that circuit).

The cause is the chain from VDD down to M1's drain at 1.14 V and 85 C. M2's
VGS was 0.80 V at 64 um, because its body is the substrate and it ran at
63 uA/um. L3's series resistance dropped 64 mV, and M1's VDSAT at 80 um was
0.26 V. That left 10 mV for M1's margin and VB2's room together.

Fix:

- M2 is 80 um, which lowers its VGS to 0.77 V at ss_hot. M2 at 96 and
  120 um was tried as well, but its Miller capacitance loads the first tank,
  and after a retune S21 at 8 GHz and tt stayed 1.5 and 1.9 dB under the
  first circuit.
- M1 is 120 um, which lowers its VDSAT to 0.23 V at ss_hot.
- L3 is 2.68 nH, 13.5 ohm of DC resistance.
- The servo target rises with the bias current (0.12 VDD plus half a unit
  of the core current into the divider), so that M1's drain follows its
  VDSAT from ss_cold to ff_hot instead of sitting at a fixed fraction of VDD.

``signoff sim signoff/dablna.toml sparam`` at the five corners then gave M1
44.5 mV (ff_hot) to 56.7 mV (ss_cold) above VDSAT and VB2 26.5 mV (ss_hot)
to 258 mV (ff_cold) under VDD.
