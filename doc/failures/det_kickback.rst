Comparator kickback drifted the held inputs
===========================================

With the StrongARM inputs held on series capacitors, the tail node of the
PMOS input pair swings by about 0.5 V at each strobe and couples through the
gate capacitance of the pair. In a testbench with the detector's source
impedance the held inputs jumped by +0.38 V at the rising clock edge and by
-0.4 V at reset. The negative jump turned the hold switches on for a few
hundred ps, so charge was pumped onto the held nodes at every strobe and the
inputs crept by several mV over 80 strobes.

Each input now carries a copy of its input device whose source and drain are
driven by the inverted clock through 2 kohm. The copy gives up its channel
charge over the time the tail takes to rise, so the two kicks cancel, and the
remaining excursion is about 150 mV at tt. Together with the raised
references the hold switches stay off. We also measure the comparator offset
with one strobe per auto-zero, as in a self-test trial, because a slow ramp
over many strobes measured the pumping and not the offset.
