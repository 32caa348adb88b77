Detector did not settle within az at ss_cold
============================================

The first runs started from an operating point in which every node without a
DC path was already near its working level. With ``rshunt`` added to the
testbenches, so that those nodes start near 0 V as after a long power-down,
ss_cold (1.14 V, -40 C) failed in four ways within the 160 ns of az:

- the 0.3 um NMOS that ties the squarer gate to the bias passes 0.5 V with only
  0.65 V of gate drive, so the gate was still 8 mV short when az fell;
- the PMOS halves of the level switches had their wells at vdd, and body
  effect held them off at 0.7 V;
- the 5 uA input followers slewed their 600 fF coupling capacitors for 150 ns
  and dragged the shared 60 kohm level node 0.3 V low, so the preamp inputs
  were sampled 0.3 V under their working point and the preamp gain fell from
  19 to 4;
- the NMOS hold switches could not pull the held nodes back down once the
  output followers started, and the zero came out 0.2 V wrong.

The gate switches are now 3 um with the PMOS well at the bias. The preamp is
PMOS, so its inputs can sit at the follower level, and during az each
coupling capacitor is tied to the replica follower, whose plates move
together, which removes the level node. The input followers carry 10 uA into
400 fF, and the hold switches have PMOS partners. At ss_cold the zero is now
within about 5 mV of the 50 mV threshold (det_az).
