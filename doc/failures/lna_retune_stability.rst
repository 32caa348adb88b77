Unstable input during the stack retune
======================================

While the stack was resized, two retune candidates were potentially unstable
at ss_cold. One with M1 at 160 um, M2 at 88 um and 530 ohm across L3 had a
stability factor mu of -0.08 at 4.4 GHz, and the chosen sizes with L3 at
2.3 nH had 0.10 (``signoff sim signoff/dablna.toml sparam --corner ss_cold``
on each candidate).

Cause: M1's Cgd carries the first tank back to the gate. A tank that is less
damped, or tuned higher, presents negative resistance to the input network
below the band, where S11 and S21 look normal.

Fix: the retune was judged at ss_cold as well as tt, and the chosen network
(L3 2.68 nH with 400 ohm across it) keeps mu at 1.0106 or more from 0.1 to
30 GHz at every corner.
