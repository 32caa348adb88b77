Power bench stopped on a time step too small
============================================

After the detector's preamp tails became mirrors of the constant-gm
current, the power bench at tt stopped at 0.19 ns with "Timestep too small",
naming a shunt node of the attenuator. Nothing in the attenuator had
changed, and the run was the same on a second try. The deck ran the default
trapezoidal rule with no step limit.

The bench now limits the step to 20 ps. With that limit, with Gear
integration and with a 10 ps step the supply power was 7.8389 mW in each
case (``signoff sim`` of three copies of the deck at tt), the same as before
the detector change.
