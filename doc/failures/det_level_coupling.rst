Input auto-zero to the replica output settled slowly
====================================================

The first input auto-zero tied the far side of the squarer's coupling
capacitor to the replica load node during az. This put 300 fF between the two
44 kohm load nodes, and their difference settled with about 30 ns instead of
the 1.5 ns of each node alone. At the end of a 160 ns az with a 40 ns bias
ramp the difference was still moving, and it reached the preamp as an error
of 5 mV at its input after az.

The coupling capacitors now hang on followers of the two load nodes, whose
output impedance is a few kohm, and both are tied to the replica follower
during az (see the note on the cold start at ss_cold).
