Servo referred to a threshold lets M1 fall into triode
======================================================

A single NMOS stage with its gate on the replica of M1's drain held that
drain at its own VGS, about 0.3 V at tt. That VGS falls with temperature
while the constant-gm current rises, so at ff_hot node X fell to 0.22 V, M1's
VDS to 0.17 V and its current to 2.8 mA, and S21 to 9.9 dB (``lna_ac`` at
ff_hot).

Fix: the target is 0.23 VDD from an rppd divider, compared with the drain by
a PMOS pair. With diode loads on the pair the loop gain near the rail was too
low and the drain sat 60 to 95 mV under its target, so the pair now has a
mirror load and carries the loop's dominant pole at its output. The drain
then sits within 6 mV of the target at every corner but ss_cold (``lna_ac``), where VB2
reaches VDD and the drain settles at 0.22 V.
