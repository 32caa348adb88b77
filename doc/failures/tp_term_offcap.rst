rf_term loading RFOUT with 68 fF when off
=========================================

The first rf_term drove the gate of its 100 um switch straight from
``en_term_t``. Off, it put 68 fF on RFOUT (tp_term, tt), two thirds of a pad.

Cause
-----

With the gate held at ground by the driver, the switch's gate-drain
capacitance added to its drain junction.

Fix
---

A 20 kohm rppd resistor in the gate lets the gate follow the drain, so the
two capacitances are in series. Off capacitance is now 48 to 50 fF at every
corner. A 80 um switch would take it to 40 fF, but R_TERM would then reach
11 % high at ss_hot against the 12 % limit.
