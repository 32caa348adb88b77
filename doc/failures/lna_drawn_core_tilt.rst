Band tilt on the extracted core
===============================

Tuned on the schematic, the receive path kept 0.63 dB of ripple at tt and
1.04 dB at ss_cold. The first whole run on the redrawn and extracted core
(``signoff run signoff/dablna.toml``) read 2.17 to 2.90 dB against the 2 dB
of ``s21_ripple``: S21 rose from 13.64 dB at 6.2 GHz to 16.15 dB at 9.0 GHz
at tt. The extracted RF transistors have less gate resistance than the
schematic's, so the second stage gains most near its tank's peak above
the band centre.

Tried on copies of that run's sparam decks at tt, each one ngspice run:
L5 from 1.15 to 1.55 nH, L3 from 1.9 to 2.7 nH, Ls at 0.2 nH and Lg from
1.9 to 2.3 nH. No inductor alone brought the ripple under 1.8 dB. A smaller
L3 or a larger L5 raised the gain everywhere and moved the peak, and a
larger Lg lifted the low end at some cost in S11.

Fix: Lg at 2.2 nH and 1.2 k (rppd) across L5. The resistor lowers the
second tank's peak, and Lg lifts 6.2 GHz. ``signoff sim
signoff/dablna.toml sparam noise --samples 0`` on the extracted core then
read a ripple of 1.06 to 1.38 dB over the five corners, lowest S21 11.28 dB
(ss_cold), S11 at most -9.63 dB and NF at most 4.66 dB (ss_hot). The two
changes together took S21 at 8 GHz at tt from 15.24 to 14.11 dB, and RD2
takes no current.
