Model of the receive path and the self-test
===========================================

The model predicts S21 and the noise figure of the receive path at 8 GHz, and
the GAIN code that a self-test reads, from the small-signal parameters of
the devices and from the passive blocks, each taken from a block simulation
at the corner. It lives in ``dablna/model.py``. The model bench
(``dablna/model_bench.py``) makes those block simulations and the
transistors' own S21 and ``.noise`` in one ngspice run, takes each device's
noise from a second short run, and prints the model beside the transistors. Its locked row is ``model.s21_error_db``, the model's
S21 at 8 GHz against the transistors' S21 of the same run, at most 0.5 dB.

Receive path
------------

The model holds the nodes RFIN, G1, S1, D1, X, G2, D2, the follower's source,
VB4 and M4M, the node between the two halves of the follower's current
source (M4 over M4S, whose triode conductance degenerates M4). Each of M1,
M2, M3, M4 and M4S, with all its fingers, is one device with these branches,
body at ground and y = g + jωC:

- y_gs, y_gd and y_ds between its terminals, and y_gb, y_db and y_sb to the
  body,
- a current gm (V_G - V_S) and a current gmb (V_B - V_S) from drain to source.
  gm and gmb are complex, their phase being the channel's delay.

The network is Y V = I, and we stamp each part into it:

- a device's six branches as admittances and its two currents as
  transconductances,
- each plain capacitor of the extracted core between two model nodes at its
  value,
- each passive block as its own admittance matrix at its ports.

S21 between the 50 ohm ports is 2 V(RFOUT) for 1 V of emf behind 50 ohm at
RFIN. The noise factor is the output noise of every source over that of the
50 ohm source at 290 K, with the load noiseless. A passive block adds thermal
noise of correlation 2kT(Y + Y^H) at the corner's temperature. A device adds
the correlation matrix of its short-circuit noise currents at drain, gate
and source, which holds its channel noise, its induced gate noise and the
noise of its gate, bulk and well resistances.

The designer's view of the same stages is kept beside the solver in closed
form, and the tests check it against known answers:

.. list-table::
   :header-rows: 1

   * - part
     - equation
   * - ind_q10 of inductance L
     - Z = ω_Q L / 10 + jωL, with ω_Q = 2π x 8 GHz, so that Q is 10 at 8 GHz
       and the parallel resistance there is 101 times the series one
   * - tank
     - Z = 1 / (1/R_p + jωC + 1/(jωL))
   * - common-source stage
     - A = -gm Z_load, -gm R_p at resonance
   * - source follower
     - A = gm / (gm + gmb + gds + 1/Z_load)
   * - pad between 50 ohm ports
     - S21 = 2 / (A + B/50 + 50 C + D) of its ABCD matrix

The bench prints two of them from the model's own parameters. M2's stage is
-gm2 Z(D2), where Z(D2) is the impedance at D2 with M2's currents removed,
and the follower is the equation above with Z_load the impedance at the
follower's source with M3 removed. The closed form reads the second stage
0.62 to 0.69 dB below the transistors' V(D2)/V(G2), since it leaves out the
current that Cgd2 feeds forward, and the follower within 0.11 dB.

Where the parameters come from
------------------------------

Every value is simulated in the bench's run at the corner, on the netlist
that signoff gives it (the drawn core extracted, the rest schematic).
Nothing is typed in but the tone level and the threshold.

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation
   * - gm, gmb and the six branches of M1 to M4 and of the other devices on
       model nodes
     - a copy of each device with all its fingers, its terminals biased from
       the IP's nodes through a DC-only low-pass, each terminal driven in
       turn (its 3 by 3 admittance matrix)
   * - noise of each device
     - a second ngspice run with one instance of each device at the DC
       voltages of its copy, each terminal returned to its source through a
       noiseless 1 ohm or, for the imaginary parts, 20 pH, and one noise run
       for each of the nine voltages that give the matrix, times the
       instance count
   * - Ls, L3, L5 and Lout (ind_q10), the input network (Lsh, Cin, Lg), the
       pads, C2, C3, Cout, RD1, RD2, the bias resistors and wire loads, and
       the self-test path, R_TERM and the detector while off
     - each block of parts joined by nets that the model does not hold,
       driven port by port with the other ports at AC ground
   * - code-0 loss, test pad and S_B loss
     - the IP held in the bypass search at code 0, 1 V of emf behind 50 ohm
       at TONE
   * - S_T loss
     - the IP held in the LNA search at code 0, from node T of the bypass
       search to RFIN
   * - the LNA's gain in its search
     - the receive path's network with every block that has control pins
       (the self-test path, R_TERM, the detector and comparator) in the
       search's state, driven port by port like the others, the detector's
       bias current from the IP held in the LNA search
   * - attenuator steps
     - the attenuator's two-port at codes 1, 2, 4, 8 and 16, between the
       source and load admittances that the path gives it at code 0
   * - squarer coupling
     - V(source of the squarer) / V(RFOUT) at 8 GHz in the bypass search
   * - squarer curvature d²Id/dVs²
     - three copies of the squarer whose gate and drain follow the
       detector's and whose source sits 5 mV below, at and above it
   * - held level per ampere
     - a 1 MHz ac current from the squarer's drain to its source in the IP
       held in the bypass search after auto-zero (az low)
   * - tone level and threshold
     - -10 dBm available at TONE and 22 mV, as in the self-test deck

After auto-zero only off switches reach the far plates of the coupling
capacitors and the hold capacitors, and an operating point puts them where
leakage takes them. The bench ties each through 10 Mohm to a copy of its
reference, and it stops with no figure when a preamp input sits more than
5 mV, or a hold node more than 50 mV, from it (note "Held detector nodes off
their level in the model bench"). It also stops when the attenuator's
two-port at code 0 misses the path's own voltage by more than 0.05 dB, when
the held level per ampere is not positive, when the curvature is not
positive, and on any ngspice error, missing value or line that it does not
read.

Self-test code
--------------

The level at RFOUT in dBm, as amplitude² / (2 x 50 ohm), is in the bypass
search

   P(code) = P_tone - L0 - Σ b_k s_k - L_pad - L_SB

and in the LNA search

   P(code) = P_tone - L0 - Σ b_k s_k - L_pad - L_ST + G

with b_k the bits of the code and s_k their steps. G is the model's voltage
gain from RFIN to RFOUT in the LNA search. There the LNA sees node T through
S_T and drives R_TERM, the detector and the pad instead of 50 ohm, so the
model solves the receive network once more with those blocks in their
search state. G does not depend on the source at RFIN.

The squarer, driven at its source with amplitude a = H A for an RFOUT
amplitude A, adds a mean drain current a² d²Id/dVs² / 4, and the chain
behind it holds

   S = G_hold (d²Id/dVs²) (H A)² / 4

so S rises 2 dB for each dB of A. The comparator is high while S is above VTH,
so the crossing level is 10 log10(VTH / k) in dBm, with k the held level for
1 mW at RFOUT. The model then runs the trials of ``selftest_seq`` for each
search, keeping a bit while the comparator is still high, and GAIN is the LNA
code less the bypass code, floored at 0.

``selftest_code_model`` is that GAIN. We compare it with
``selftest_code_transistors``, the code that the transistors' S21 of the same
run implies through the same search on the exact path. That path keeps the
code-0 loss, test pad, S_B loss and crossing level, has steps of exactly 1,
2, 4, 8 and 16 dB and S_T equal to S_B, and takes the transistors' S21 as
the LNA's gain.
``selftest_code_error`` is the first less the second. It is what the path's
step errors, the two switches' difference and the LNA's gain in its search
against S21 do to GAIN, as the model sees them.

Results per corner
------------------

The figures below are from the run of ``make model-selftest`` on
2026-12-25 (extracted core, L5 at 1.6 nH), which runs ``signoff sim
signoff/dablna.toml model --corner C --samples 0`` with the self-test sweep
added, one corner after another. The row holds at every corner. A run took
50 to 74 s on one core, with ``make model-band`` running beside it.

.. list-table:: Receive path at 8 GHz
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``s21_error_db``
     - 0.0036
     - 0.0052
     - 0.0041
     - 0.0031
     - 0.0014
   * - ``s21_model_db``
     - 18.893
     - 16.442
     - 17.778
     - 19.364
     - 20.168
   * - ``s21_transistors_db``
     - 18.889
     - 16.437
     - 17.774
     - 19.361
     - 20.166
   * - ``s11_model_db``
     - -17.06
     - -13.24
     - -15.15
     - -18.83
     - -22.30
   * - ``s11_transistors_db``
     - -17.05
     - -13.23
     - -15.14
     - -18.81
     - -22.28
   * - ``nf_model_db``
     - 2.561
     - 2.436
     - 3.074
     - 2.080
     - 2.729
   * - ``nf_transistors_db``
     - 2.563
     - 2.438
     - 3.076
     - 2.081
     - 2.730
   * - ``nf_error_db``
     - 0.0016
     - 0.0017
     - 0.0021
     - 0.0005
     - 0.0005
   * - terminal drain noise over ``sid``, M1 to M4
     - 1.09, 1.11, 1.13, 1.04
     - 1.07, 1.08, 1.10, 1.04
     - 1.08, 1.09, 1.11, 1.03
     - 1.09, 1.12, 1.14, 1.05
     - 1.10, 1.13, 1.15, 1.05
   * - M1 gm, gds (mS)
     - 33.9, 3.52
     - 26.2, 2.21
     - 31.4, 3.47
     - 35.2, 3.40
     - 41.2, 5.13
   * - M1 Cgs, Cgd (fF)
     - 110, 48
     - 109, 46
     - 107, 46
     - 118, 51
     - 115, 50
   * - M2 gm, gds (mS)
     - 29.3, 1.40
     - 22.7, 0.86
     - 26.9, 1.46
     - 30.9, 1.22
     - 36.1, 2.07
   * - M3 gm, gds (mS)
     - 34.6, 1.72
     - 27.0, 1.09
     - 30.3, 1.56
     - 37.6, 1.73
     - 41.9, 2.44
   * - second stage, closed form and transistors (dB)
     - 14.79, 15.43
     - 13.69, 14.32
     - 14.27, 14.89
     - 15.21, 15.87
     - 15.45, 16.14
   * - follower, closed form and transistors (dB)
     - -5.92, -6.01
     - -6.59, -6.71
     - -6.49, -6.59
     - -5.58, -5.66
     - -5.55, -5.62

The S21 agreement is close by construction, since every part enters with
its own simulated admittance at the corner. The row therefore checks that
the netlist is read completely and that the stamps are right, more than it
checks a simplification. The closed-form rows show what the textbook
equations give with the same parameters.

The model's NF agrees with the transistors' within 0.002 dB. Two things
had to change for that (note "Source resistor at 317 K in the noise runs").
The operating point's ``sid`` holds only the channel's drain noise, and the
noise at a device's terminals is 3 to 15 % higher at 8 GHz
(``m1_drain_noise_over_sid`` and its likes). And ngspice gives a resistor
with ``temp=16.85`` the noise of 317 K, so the transistors' source is
noiseless in the deck and its 290 K is added in the bench.

.. list-table:: Self-test at 8 GHz, same runs
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``selftest_code_model`` (LNA, bypass code)
     - 19 (26, 7)
     - 17 (25, 8)
     - 17 (24, 7)
     - 19 (27, 8)
     - 20 (26, 6)
   * - ``selftest_code_transistors``
     - 19
     - 17
     - 18
     - 19
     - 20
   * - ``selftest_code_error``
     - 0
     - 0
     - -1
     - 0
     - 0
   * - unquantised gain, model (dB)
     - 18.90
     - 16.53
     - 17.71
     - 19.46
     - 20.18
   * - the path's own gain in ac, transistors (dB)
     - 18.90
     - 16.53
     - 17.71
     - 19.46
     - 20.18
   * - the LNA's gain in its search, model and transistors (dB)
     - 19.77, 19.77
     - 17.55, 17.55
     - 18.95, 18.95
     - 20.05, 20.05
     - 21.06, 21.06
   * - L0, L_pad (dB)
     - 4.28, 10.04
     - 3.98, 10.10
     - 4.91, 9.94
     - 3.85, 10.14
     - 4.74, 9.94
   * - L_ST, L_SB (dB)
     - 3.67, 2.79
     - 3.72, 2.71
     - 4.44, 3.20
     - 3.19, 2.59
     - 4.02, 3.14
   * - worst code against its nominal attenuation (dB)
     - 0.039
     - 0.303
     - 0.561
     - 0.720
     - 0.511
   * - ``selftest_crossing_dbm``
     - -34.80
     - -35.37
     - -34.83
     - -34.82
     - -33.90
   * - square law (V/mW)
     - 66.4
     - 75.7
     - 66.8
     - 66.7
     - 54.0

The LNA's gain in its search is 0.7 to 1.2 dB above S21, and S_T loses 0.6 to
1.2 dB more than S_B, so the two nearly cancel. R_TERM was set for that
(note "Self-test path and drivers", section "The path against S21"). The
model's unquantised gain agrees with the path's own gain in ac within
0.01 dB, and its GAIN is the code of the exact path at four corners and one
below it at ss_hot. The first version of the model took S21 as the LNA's
gain in its search. It then read the unquantised gain 1.1 to 1.8 dB low and
GAIN one or two codes low at four corners, and the search state of the
blocks was added for that.

The whole sign-off run with the transistors and the sequencer
(``signoff run signoff/dablna.toml --release``, 2026-12-25, L5 at 1.6 nH)
read LNA codes of 25, 24, 23, 26 and 25, bypass codes of 7, 8, 5, 7 and 5
and GAIN of 18, 16, 18, 19 and 20 at tt, ss_cold, ss_hot, ff_cold and
ff_hot. The model's GAIN is the same at ff_cold and ff_hot, one higher at tt
and ss_cold and one lower at ss_hot. Its LNA codes are one higher at every
corner and its bypass codes up to two higher. Part
of that is the crossing level. The model's crossing is 0.1 to 0.6 dB below
the transient crossings of ``det_cross`` (-34.42, -35.29, -34.20, -34.42
and -33.43 dBm, note "Detector and comparator", section "Crossing level").
The model takes the held level's gain at 1 MHz, where it lags by 7 degrees
at tt, and it does not see how far the level has settled at the strobe
20 ns into a trial.

Band record
-----------

``make model-band`` runs the bench with ``--band`` at the five corners one
after another (36 points from 6.2 to 9.7 GHz, one bench run per corner) and
writes ``build/model/band-C.csv`` and ``build/model/band.txt``. Its run on
2026-12-25 gave the figures below.

.. list-table:: Over the band, dB
   :header-rows: 1

   * - corner
     - lowest S21, model
     - lowest S21, transistors
     - worst S21 error (at GHz)
     - highest NF, model
     - highest NF, transistors
     - worst NF error (at GHz)
   * - tt
     - 15.95
     - 15.95
     - 0.005 (9.7)
     - 2.83
     - 2.83
     - 0.002 (7)
   * - ss_cold
     - 13.58
     - 13.58
     - 0.007 (9.7)
     - 2.79
     - 2.79
     - 0.002 (8.3)
   * - ss_hot
     - 14.81
     - 14.80
     - 0.006 (9.7)
     - 3.39
     - 3.39
     - 0.002 (7.3)
   * - ff_cold
     - 16.39
     - 16.39
     - 0.004 (9.7)
     - 2.33
     - 2.33
     - 0.001 (9.7)
   * - ff_hot
     - 17.07
     - 17.06
     - 0.002 (9.7)
     - 2.96
     - 2.96
     - 0.001 (9.7)

The transistors' lowest S21 at tt, 15.95 dB, is the sparam bench's
``s21_min_db`` at that corner, and their highest NF is the noise bench's
``nf_max_db``, now that both take the source at 290 K (note "Source
resistor at 317 K in the noise runs").

Self-test record
----------------

``make model-selftest`` runs the bench with ``--selftest-sweep`` at the five
corners. It sweeps the tone from -25 to 5 dBm in 0.25 dB steps with VTH at
22 mV, and VTH from 5 to 80 mV in 0.5 mV steps with the tone at -10 dBm, and
writes every code to ``build/model/selftest-C.csv``. The table gives the span
over which both searches end at least 4 codes inside their range, as the
``selftest_margin`` row asks, and GAIN over that span. Its run on 2026-12-25
gave:

.. list-table:: Spans with a margin of 4 codes, from the model
   :header-rows: 1

   * - corner
     - tone (dBm)
     - GAIN over the tone span
     - VTH (mV)
     - GAIN over the VTH span
   * - tt
     - -13.5 to -8.75
     - 19
     - 16 to 51.5
     - 18 to 19
   * - ss_cold
     - -14.5 to -7.5
     - 16 to 17
     - 12 to 64
     - 16 to 17
   * - ss_hot
     - -12.75 to -7
     - 17 to 18
     - 10.5 to 42.5
     - 17 to 18
   * - ff_cold
     - -14 to -9.5
     - 19 to 20
     - 19 to 56
     - 19 to 20
   * - ff_hot
     - -12 to -8.75
     - 20 to 21
     - 16.5 to 36
     - 20 to 21

The level plan's -10 dBm and 22 mV lie inside every span, with the least
room at ff_cold. There the tone may rise only 0.5 dB, and VTH fall only
3 mV, before the LNA search ends 3 codes from 31. The transient self-test
kept a margin of 5 there (note "Detector and comparator", section
"Self-test results"), one more than the model, whose LNA code reads one or
two high. The LNA search sets the top of the tone span and the bottom of the
VTH span, and the bypass search sets their other ends.

Planted fault
-------------

The planted fault types M1's source inductor as 1.25 nH for 0.125 nH in
``dablna_analog``. We applied it with ``patch -p1`` to a copy of the tree and
ran ``signoff sim signoff/dablna.toml sparam --corner tt --samples 0`` and
the same for ``model`` in that copy on 2026-12-25, with L5 at 1.6 nH, and the
sparam bench at ss_cold and ss_hot as well. The clean figures are those of
the tt runs above and of the sparam bench at tt.

.. list-table:: At tt, dB
   :header-rows: 1

   * - figure
     - clean
     - patched
   * - ``sparam.s21_min_db`` (row s21, at least 10)
     - 15.95, met
     - 10.32, met
   * - ``sparam.s11_max_db`` (row s11, at most -6)
     - -11.57, met
     - -4.19, missed
   * - ``sparam.s21_8g_db``
     - 18.89
     - 14.17
   * - ``model.s21_transistors_db``
     - 18.889
     - 14.168
   * - ``model.s21_model_db``
     - 18.893
     - 14.197
   * - ``model.s21_error_db``
     - 0.004
     - 0.029
   * - ``model.nf_model_db``, ``model.nf_transistors_db``
     - 2.561, 2.563
     - 3.494, 3.499
   * - ``model.s11_model_db``, ``model.s11_transistors_db``
     - -17.06, -17.05
     - -4.23, -4.22
   * - ``model.selftest_code_model``, ``model.selftest_code_transistors``
     - 19, 19
     - 14, 14
   * - the LNA's gain in its search, model and transistors
     - 19.77, 19.77
     - 11.49, 11.46

The s11 row fails at tt and the s21 row at ss_cold and ss_hot (8.86 and
9.32 dB against at least 10), and the model's S21 at 8 GHz falls by 4.70 dB
with the transistors' 4.72 dB, because the model reads Ls from the same
netlist. The model's GAIN falls with it by 5 codes, to the code of the exact
path. In the LNA search the patched input, whose impedance has risen, leaves
RFIN close to the voltage of node T (an S_T loss of 0.07 dB against
3.67 dB), and the LNA's gain there falls by 8.3 dB, which the model follows
within 0.03 dB.

Open
----

- In the LNA search the devices keep their receive-mode operating point,
  although the detector then draws its bias from lna_bias. The model's gain
  there agrees with the transistors' within 0.002 dB at every corner, so the
  shift is small at these corners.
- The held level is taken at 1 MHz and the detector's settling at the
  strobe is not modelled, which leaves the model's crossing 0.1 to 0.6 dB
  below the transient crossings and its LNA codes one or two above the
  transient self-test's.
- Not run: mismatch samples, the crossings outside the five corners, and the
  bench on the schematic core (``--schematic``).
