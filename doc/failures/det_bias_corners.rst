Detector devices out of saturation at ss_cold and ff_hot
=======================================================

``det_op``, which feeds the detector from lna_bias and prints every device's
drain-source voltage above its saturation voltage, showed on the first
circuit, after the start-up fix in lna_bias had lowered ibias to 7.1 uA at
ss_cold:

- at ss_cold the cascode bias source had 2.4 mV to spare, because the
  cascode gate sat two gate-source voltages above ground (1.01 V);
- at ff_hot the first preamp pair was 37 mV into triode, and the output
  sources had 23 to 45 mV to spare.

Every current was a copy of ibias, whose corner spread (7.1 to 16.8 uA) the
reference mirror widened to 8.8 to 31 uA in the tails through the drain
voltage of its 0.13 um sink. Each rppd load drop then grew threefold from
ss_cold to ff_hot.

The reference is now a Widlar copy of ibias in weak inversion, so its current
times any rppd follows absolute temperature and moves with ibias only by a
logarithm. The cascode gate is one cascode-sized diode above a resistor that
carries half the reference. Every device of the detector now keeps at least
63 mV above saturation at the five corners (``det_op``).
