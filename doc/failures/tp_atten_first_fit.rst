Attenuator steps off by 0.63 dB after the first fit
===================================================

The first attenuator was sized by a fit of the 32 code errors over the five
corners in a simple model: each switch as the Y-parameters of one simulated
unit device scaled by width, each rsil as its sheet resistance times the
corner's factor. In the path bench (``tp_atten``) the sized attenuator gave a
worst two-code error of 0.63 dB at ss_cold and 0.48 dB at ss_hot, against
0.35 dB.

Cause
-----

- The rsil contacts (4.5 ohm um per end) follow temperature but not the res
  corner. In short resistors they are a large part of the value, and the
  model scaled them with the sheet.
- The shunt switches had their gates tied straight to the driver, so their
  gate-drain capacitance sat on the arm, and the unit device did not match
  the finger counts that the netlist used.
- A switch in the RF model adds a lossy substrate path to its junctions that
  the plain model does not have.

Fix
---

- Every shunt gate now has its own 20 kohm rppd resistor, as the bypass gates
  had.
- The fit was redone with each section's two-port simulated at every corner
  and the model corrected by the difference, over five to six rounds, until
  the simulated and fitted errors agreed.
- The width of every rsil became a free parameter. Narrow shunt resistors,
  whose contacts carry a large part of the value, vary less over the res
  corners, and the fit uses that.

The worst two-code error in the path is now 0.24 to 0.26 dB at every corner.
