VB2 servo with 35 degrees of phase margin
=========================================

The servo's loop gain was first measured with the servo bench, which breaks
the loop between the servo's output stage and the VB2 net. On the first
circuit it gave 34.6 degrees of phase margin at 47.7 MHz and 29.7 dB of DC
gain at tt (``signoff sim signoff/dablna.toml servo --corner tt``). After the
stack was resized and before compensation, ff_cold was the worst corner at
30.5 degrees.

Cause: the loop has two high-impedance nodes, the first stage's output n1
with 100 fF to ground and VB2 with its decoupling and M2's gate feed. Where
xmfb leaves triode (ff_cold, where VB2 had about 200 mV of room) the second
pole falls towards the first, and nothing split them.

Fix: a 0.4 pF cap_cmim from n1 to the servo's output splits the poles, and
the 100 fF from n1 to ground was removed. The same bench then gave 64.9
degrees (ff_cold) to 103 degrees (ss_hot) at 3.6 to 30 MHz over the five
corners.
