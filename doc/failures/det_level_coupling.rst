Input auto-zero to the replica output settled slowly
====================================================

The first input auto-zero tied the far side of the squarer's coupling
capacitor to the replica output during az. This put 300 fF between the two
load nodes, and their difference settled with about 30 ns instead of the
1.5 ns of each node alone. At the end of a 160 ns az with a 40 ns bias ramp
the difference was still moving by several mV, and it reached the preamp as
an error of 5 mV at its input after az.

Both coupling capacitors now go to a common level of their own during az, so
each load node settles on its own time constant and what remains is common
mode.
