Floating gates drifted under RF in transient runs
=================================================

The squarer gate floats on its coupling capacitor after az. With ngspice's
default reltol of 1e-3 the gate rose by about 0.3 mV in 300 ns with an 8 GHz
tone at -31 dBm, and the detected level grew by 75 % over the same time. The
drift changed sign and size with the time step (5 ps, 2 ps, 1 ps) and with the
integration method, and it vanished with reltol 1e-4. A gate with only the
squarer on it, an ideal capacitor and the tone reproduced it, so it is the
truncation error of the transient on a node that has no DC path.

Every detector testbench now sets reltol=1e-4, and det_gain prints the change
of the held level between two equal tones 200 ns apart (s_drift_mv).
