Auto-zero of 100 ns left the detector unsettled
===============================================

With auto-zero shortened from 160 ns to 100 ns, ``det_az`` gave zeros of
-5.4 mV at ss_cold and -2.9 mV at tt. Four causes were found by saving the
detector nodes in that bench:

- after a power-down the coupling capacitors held up to 1 V, which the
  input follower sinks had to slew within az. The ties now also close while
  the detector is off, so every coupling capacitor rests near 0 V;
- the second stage's 300 fF coupling capacitor sat between the two first-stage
  outputs during az, so their difference settled with about 26 ns. It is now
  100 fF with a smaller second pair;
- both ties of each stage put their charge on the replica side as az falls.
  A dummy device on the other side now takes the same charge, which removes a
  40 mV kick at the preamp output;
- at ss_cold the output references sat near 0.6 V, where neither output clamp
  fully conducts. The level shifters are four times as wide, which brings them
  back to about 0.5 V.

``det_az`` now gives zeros of 1.0 mV at ss_cold, 0.2 mV at tt and 0.4 mV at
ff_hot after 100 ns of az.
