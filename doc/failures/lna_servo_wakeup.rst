VB2 servo winds up at enable
============================

At enable the replica of M1 is still off, so its drain reads high and the
servo pulls VB2 down. M1 then turns on and pulls node X and its drain down by
0.7 V, which C2 couples onto M2's gate. VB2 fell to 0.53 V and recovered at
the 11 uA of its source, and the LNA took 94 ns to come within 1 dB
(``lna_wake`` at tt).

Fix: four times the source and sink in the servo's output stage, 44 uA
against a sink of eight times the pair's branch. The same run then settled in
36 ns.
