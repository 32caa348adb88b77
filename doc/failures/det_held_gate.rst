Detected level drifted under the tone in the self-test deck
===========================================================

In the self-test runs the detected level moved by 1 to 6 mV within the bypass
search, and at ss_cold the step from code 6 to 7 moved it by -0.07 dB instead
of 1 dB. The squarer gate was held on its 400 fF coupling capacitor after az,
with no DC path, and everything after it has a gain of about 120 to the
comparator, so 0.1 mV on that gate reads as 12 mV.

Three things moved the gate:

- the truncation error of the transient on a node that carries the 8 GHz
  tone. ``det_track`` (ten strobes under a steady tone at -35 dBm, bias from
  lna_bias) at ss_cold read a drift of 0.02 dB at reltol 1e-4, 0.59 dB with
  gear at 5e-4, 1.14 dB at 5e-4 and 1.96 dB at 1e-3, with the 1 dB step read
  as 1.14, 0.83, 0.60 and 0.31 dB;
- a step of 0.4 mV against the replica gate within 35 ns of az falling,
  the same at reltol 1e-4 and 5e-4 in the whole-IP self-test at tt with the
  detector nodes saved;
- the LNA output node settling for more than 100 ns after the LNA turns off
  at the start of the bypass search, which puts a slow tail of some 40 uV
  through the output capacitor onto RFOUT, and so onto the gate.

The squarer is now driven at its source: RFOUT reaches the source through the
coupling capacitor, the gate sits on a decoupled copy of the squarer, and the
source returns to ground through 1.3 kohm and a switch. No node on the RF
side is left floating, and the source node makes a high-pass near 300 MHz, so
slow steps on RFOUT do not reach the squarer. ``det_track`` at ss_cold now
reads a drift of 0.005 dB at reltol 1e-4, 5e-4 and 1e-3 alike, and a step of
1.11 dB in each.
