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

``make crossings`` on the circuit as it stands (extracted LNA core with
merged fingers, L5 at 1.6 nH, Lout at RFOUT, R_TERM at 88 ohm, threshold
22 mV), 11.7 minutes with three jobs on 2026-12-25; its figures are in
``build/blocks/crossings.txt``. In that run the power-down bench stopped at
ff_hot_low on a time step too small (note "Power-down bench stopped on a
time step too small"); the figure below is from the deck with its shunts,
and the NF row from ``signoff sim benches/blocks/crossings.toml noise`` at
each crossing after the noise bench's source became noiseless.
An earlier run before Lout, with Magic's unmerged netlists, gave the same
operating points and the same misses.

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
     - 16.06
     - 14.92
     - 14.99
     - 15.16
     - 16.47
   * - S11 max (dB), at most -6
     - -10.18
     - -10.84
     - -8.84
     - -13.55
     - -12.35
   * - S22 max (dB)
     - -6.46
     - -8.44
     - -7.18
     - -7.95
     - -6.96
   * - NF max (dB), at most 5.5
     - 3.10
     - 2.53
     - 3.39
     - 2.54
     - 3.10
   * - stability mu min, at least 1
     - 1.254
     - 1.218
     - 1.236
     - 1.217
     - 1.236
   * - M1 current (mA)
     - 5.95
     - 3.19
     - 5.25
     - 3.01
     - 4.94
   * - M1 VDS above VDSAT (mV), own row 25 at the sign-off corners
     - 25.3
     - 43.8
     - **6.2**
     - 61.4
     - 63.3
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
     - 0.10
     - 0.19
     - 0.22
     - 1.18

At ss_bcs_hot the constant-gm reference, which sets its current by the
rppd resistor and the MOS mobility, gives M1 5.25 mA where ss_hot gives
4.12 mA: low resistance and slow, hot MOS both raise it. M1's VDSAT rises with
the current while VDD is 1.14 V, so the servo pulls VB2 to the rail to hold
M1's drain and runs out of room: VB2 is 0.16 mV under VDD, M1 keeps 6.2 mV
above VDSAT, and the loop is out of regulation, so its ac run finds no unity
crossing. S21, S11 and NF still hold there. This stands in
``signoff/pending`` as ``crossing_ss_bcs_hot`` with its best figures; the
three attempts are in the note "Stack headroom at slow MOS with
low-resistance passives".

The tables above are from the core before its bias copies, the flat band and
the 7.5 mW budget, and ``make crossings`` was not run again as a whole. On the
present extracted core only ss_bcs_hot was run again (``signoff sim
benches/blocks/crossings.toml sparam servo noise --corner ss_bcs_hot
--samples 0``): M1 carries 4.38 mA against 3.11 mA at ss_hot and keeps
56.1 mV above VDSAT, VB2 is 0.50 mV under VDD, and the servo's ac run again
finds no unity crossing. S21 is 13.27 dB at its lowest, S11 -11.61 dB and NF
4.42 dB at its highest.

ff_hot_low, the low supply with fast hot MOS, leaves M1 25.3 mV above VDSAT,
0.3 mV over the 25 mV that the project's own row asks at the sign-off
corners, with the servo in regulation (46 mV of room). It is recorded here
and not listed, because the row is set at the sign-off corners.

Test path and detector
----------------------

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
     - 81.8
     - 80.1
     - 82.3
     - 94.0
     - 96.4
   * - rf_pad capacitance (fF)
     - 98.2
     - 92.6
     - 98.2
     - 101.1
     - 106.6
   * - detector crossing at RFOUT, 22 mV threshold (dBm)
     - -32.43
     - -32.42
     - -32.93
     - -37.18
     - -34.89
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

The S_T and S_B difference in their own terminations stays above the
0.1 dB budget as it does at the sign-off corners (``testpath_st_sb`` in
``signoff/pending``). The detector crossing spans 4.8 dB over the crossings,
from -32.4 dBm (ff_hot_low) to -37.2 dBm (ff_wcs_cold): fast MOS with
high-resistance rppd makes the detector most sensitive, which moves both
searches up by the same few codes. The self-test bench was not run at the
crossings.
