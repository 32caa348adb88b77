Crossings outside the sign-off corners
======================================

The specification's five corners pair slow MOS with high resistance and
capacitance (wcs) and fast MOS with low (bcs). MOS and the passives are made
in different steps, so a part can have slow MOS with low-resistance rppd, or
fast MOS at the low supply. ``benches/blocks/crossings.toml`` holds five such
crossings, and ``make crossings`` runs each block's shortest bench once at
each of them, outside CI:

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - passives and HBT
     - VDD (V)
     - temperature (C)
   * - ff_hot_low
     - ff
     - bcs
     - 1.14
     - 85
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.14
     - -40
   * - ss_bcs_hot
     - ss
     - bcs
     - 1.14
     - 85
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.26
     - -40
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.26
     - 85

Runs
----

- LNA and test-path benches: ``signoff sim benches/blocks/crossings.toml
  sparam noise startup servo powerdown tp_atten tp_pad tp_switch tp_term
  tp_drivers tp_rfpad det_cross det_cmp --corner
  ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 2`` (the
  command of ``make crossings``), with the LNA core's three cells as Magic
  extracted them, fingers not yet merged; 20 minutes. ``det_cross`` failed
  to start in that run, because its bias fixture still had the pins of the
  lna_bias before the servo moved; it was mended and run again alone
  (``signoff sim benches/blocks/crossings.toml det_cross --corner
  ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot -j 3``).
- The merged-finger netlists that sign-off now simulates give the same
  S21, S11 and NF at tt within 0.01 dB (``signoff sim signoff/dablna.toml
  sparam noise --corner tt``, both ways), so these figures were not run
  again.

LNA core
--------

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
   * - S21 min (dB), at least 10
     - 14.55
     - 13.19
     - 13.34
     - 13.35
     - 14.89
   * - S11 max (dB), at most -6
     - -12.57
     - -12.18
     - -10.66
     - -11.93
     - -13.68
   * - NF max (dB), at most 5.5
     - 3.31
     - 2.78
     - 3.60
     - 2.79
     - 3.32
   * - stability mu min, at least 1
     - 1.0035
     - 1.0041
     - 1.0035
     - 1.0056
     - 1.0051
   * - M1 current (mA)
     - 5.95
     - 3.19
     - 5.25
     - 3.01
     - 4.94
   * - M1 VDS above VDSAT (mV), own row 25 at the sign-off corners
     - 24.8
     - 43.7
     - **5.8**
     - 61.2
     - 62.9
   * - VDD less VB2 (mV), own row 15
     - 46.4
     - 86.1
     - **0.16**
     - 305.8
     - 195.2
   * - servo phase margin (degrees), at least 45
     - 102.8
     - 85.9
     - **no crossing**
     - 61.8
     - 68.1
   * - start-up current after start (% of reference), own row 1
     - 0.0023
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0035
   * - power-down current (uA), at most 2
     - 1.04
     - **no result**
     - 0.19
     - 0.21
     - 1.17

At ss_bcs_hot the constant-gm reference, which sets its current by the
rppd resistor and the MOS mobility, gives M1 5.25 mA where ss_hot gives
4.12 mA: low resistance and slow, hot MOS both raise it. M1's VDSAT rises with
the current while VDD is 1.14 V, so the servo pulls VB2 to the rail to hold
M1's drain and runs out of room: VB2 is 0.16 mV under VDD, M1 keeps 5.8 mV
above VDSAT, and the loop is out of regulation, so its ac run finds no unity
crossing. S21, S11 and NF still hold there. This stands in
``signoff/pending`` as ``crossing_ss_bcs_hot`` with its best figures; the
three attempts are in the note "Stack headroom at slow MOS with
low-resistance passives".

ff_hot_low, the low supply with fast hot MOS, leaves M1 24.8 mV above VDSAT,
0.2 mV under the 25 mV that the project's own row asks at the sign-off
corners, with the servo in regulation (46 mV of room). It is recorded here
and not listed, because the row is set at the sign-off corners.

The power-down bench did not converge at ss_bcs_cold with Magic's
finger-by-finger netlist ("timestep too small" in the transient's operating
point), as it did not at ss_cold; with the merged fingers it converges at
ss_cold (0.126 uA, ``signoff sim signoff/dablna.toml power powerdown
--corner ss_cold``). ss_bcs_cold was not run again.

Test path
---------

.. list-table::
   :header-rows: 1

   * - figure
     - ff_hot_low
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
   * - attenuator code-0 loss (dB)
     - 4.11
     - 3.62
     - 4.44
     - 3.30
     - 4.09
   * - node T return loss (dB)
     - 23.95
     - 23.59
     - 22.83
     - 22.27
     - 22.96
   * - pad source resistance (ohm)
     - 51.5
     - 47.7
     - 52.9
     - 46.1
     - 51.4
   * - S_T and S_B into their loads, largest difference (dB)
     - 0.25
     - 0.23
     - 0.28
     - 0.21
     - 0.24
   * - switch isolation (dB)
     - 56.9
     - 58.6
     - 57.2
     - 59.3
     - 57.7
   * - R_TERM (ohm)
     - 46.8
     - 45.8
     - 47.2
     - 52.0
     - 53.6
   * - rf_pad capacitance (fF)
     - 98.2
     - 92.6
     - 98.2
     - 101.1
     - 106.6
   * - comparator offset (mV)
     - -0.036
     - -0.004
     - -0.020
     - -0.029
     - -0.037
   * - comparator decision (ns)
     - 0.70
     - 1.22
     - 1.15
     - 0.54
     - 0.56

Each stays within the spread of the sign-off corners that the test-path note
gives, and the S_T and S_B difference stays above the 0.1 dB budget as it does
there (``testpath_st_sb`` in ``signoff/pending``).

Detector crossing
-----------------

DET_CROSS_RESULTS
