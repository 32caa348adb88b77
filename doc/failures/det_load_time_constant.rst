Squarer load time constant of 8.6 ns
====================================

With the coupling capacitors and the preamp gate hung directly on the 44 kohm
squarer load, the load node had about 190 fF and a time constant of 8.6 ns
(det_gain at tt). After a 10 dB step down the detected level was still 33 %
high when the sequencer strobes, 30 ns later.

An NMOS follower now buffers each load node, the explicit filter capacitor was
removed, and the 8 GHz ripple is taken by the 5 kohm and 20 fF that feed the
follower. The load time constant is 1.2 to 1.7 ns over the corners and the
level is within 1.5 % 30 ns after a 10 dB step either way.
