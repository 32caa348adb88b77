Self-test path and drivers
==========================

In self-test the 8 GHz tone enters the TONE pad, passes the 5-bit attenuator
and the fixed pad ``test_pad`` to node T, and leaves node T through S_T to
RFIN or through S_B to RFOUT. RFIN and RFOUT are open on a tester, so
``rf_term`` loads RFOUT with 50 ohm while a self-test runs. The gain is the
difference of the two codes that the searches find, so what matters is that
both searches see the same source and that the code steps are right at every
corner. S_T and S_B are one ``rf_switch`` placed twice, and the test pad makes
node T, seen through one on switch, a 50 ohm source for both. The drivers
turn the sequencer's bits into rail-to-rail gate and clock lines.

Every switch is an sg13_lv_nmos in the RF model (rfmode=1) with fingers of
5 um or less, its body on vss, its source and drain at 0 V DC, and its gate
behind its own 20 kohm rppd resistor. The resistor lets the gate follow the
channel at 8 GHz, which takes the gate capacitance off the signal nodes and
keeps the gates of the two series devices of a switch apart. The gates settle
within 8 ns, well inside the sequencer's wait of 30 ns after a code change.

Blocks
------

rf_pad
   The kit's diodevdd_2kv and diodevss_2kv (56 fF together at 0 V) and a
   5.44 um square cap_cmim (44 fF) make 99.9 fF at tt. The same cell is used
   for RFIN, RFOUT and TONE.

attenuator
   Five switched pi sections of rsil for 1, 2, 4, 8 and 16 dB, the 1 dB
   section at the TONE side. Bit k high turns on the two shunt arms of
   section k and turns off its bypass switch, which lies across the series
   arm. The values are fitted rather than taken from the matched-pad
   formulas. The fit held the 32 code errors, taken in the path with the
   TONE pad in front and the test pad behind, within one band at all five
   corners, using each section's two-port simulated at every corner. The
   fitting scripts were a design aid and are not kept. The fit found two
   things worth knowing:

   - rsil moves by about a third between ff_cold and ss_hot, and the on
     resistance of a switch moves the same way by less, so the small
     sections carry their shunt arms mostly in switch resistance.
   - The rsil contacts follow temperature but not the res corner, so
     narrow shunt resistors, where the contacts are a large share, move
     less. Series arms are wide, shunt arms 0.5 um wide.

   The bypass switches grow from 10 um (1 dB) to 78 um (16 dB). The
   attenuator is tuned to its place in the path. Between ideal 50 ohm ports
   its two-code error is up to 0.68 dB, because the 110 fF at TONE is then
   missing.

test_pad
   A pi of rppd: 148 ohm to ground at the input, 52.6 ohm in series, 34 ohm
   to ground at node T. With the attenuator behind it, node T is 24.4 ohm,
   and one on switch (26 ohm) brings the source that the LNA or rf_term sees
   to 48 - j6 ohm at tt. The input is about 49 ohm with a switch and 50 ohm
   behind it. The resistors are short and wide so that their contacts,
   which move less than the sheet, carry a quarter to a third of each arm.

rf_switch
   Series, shunt, series. The series device at node T is 60 um (10 ohm), the
   one at RFIN or RFOUT 40 um (16 ohm) with its drain, the smaller junction,
   at that pin, so the off capacitance at the pin stays near 19 fF. The 10 um
   shunt is on while the switch is off and gives at least 57 dB of
   isolation. The pins are ``a`` at node T and ``b`` at RFIN or RFOUT.

rf_term
   82 ohm of rppd from RFOUT to a 100 um switch to vss, 79 to 98 ohm with the
   switch over the corners. The first value, 43.5 ohm, centred R_TERM on
   50 ohm; the whole path in ac (``tp_path``, below) then read the gain
   0.95 dB above S21 at tt, and R_TERM is now the value at which it reads
   S21 best. ``on_b`` is not used inside.

drivers
   Each input drives an inverter to NAME_b, which drives a second inverter
   to NAME_t, so each line costs four devices in the transient benches. The
   first stage is sized for its own load and the second stage's gate. Edges
   are under 100 ps at every corner with the loads below (92 ps at ss_hot,
   ``make tp-drivers CORNER=ss_hot``). Every
   PMOS is 0.2 um long, which leaks a quarter of a 0.13 um device at ff_hot.
   A line that feeds gate resistors needs a driver of a few hundred ohm,
   because the resistor and the driver form a divider until the gate
   behind has charged. ``en_term_b`` drives nothing.

.. list-table:: Driver loads
   :header-rows: 1

   * - outputs
     - load in the benches
   * - ``codeK_t``, ``codeK_b``
     - attenuator shunt and bypass gate resistors
   * - ``en_st_t``, ``en_st_b``, ``en_sb_t``, ``en_sb_b``
     - rf_switch gate resistors
   * - ``en_term_t``
     - rf_term gate resistor
   * - ``en_bias_*``, ``en_lna_*``, ``az_*``
     - 20 fF each (estimate)
   * - ``en_det_t``, ``en_det_b``
     - 40 fF each, lna_bias and detector (estimate)
   * - ``strobe_t``, ``strobe_b``
     - 60 fF and 10 fF (estimate)

Every output also carries 5 fF of wire.

Benches
-------

The benches are ngspice decks under ``benches/blocks`` in the configuration
``benches/blocks/testpath.toml``. They are not part of signoff. One bench runs
at one corner with ``make tp-atten CORNER=ss_hot`` (likewise ``tp-pad``,
``tp-switch``, ``tp-term``, ``tp-drivers``, ``tp-rfpad``), and ``make
testpath`` runs all six at all five corners and writes every figure to
``build/blocks/testpath.txt``. Every ac figure is taken at 8.0 GHz with 50 ohm
ports, and the gates of the ac benches are tied to the rails that the
drivers would hold.

- ``tp_atten`` sweeps the 32 codes twice, once for the attenuator alone
  between 50 ohm ports and once in the path of the bypass search (TONE pad,
  attenuator, test pad, S_B on, S_T off, rf_term on, RFOUT pad). Errors are
  taken in the path against code 0. ``s21_cN`` is the attenuator's own S21
  at code N, ``step_err_max_db`` the worst code
  against its nominal step and ``diff_err_max_db`` the worst difference of
  any two codes against nominal.
- ``tp_pad`` sweeps the codes and looks back into node T, alone and through
  S_T on with S_B off. ``rl_min_db`` is the worst return loss behind the on
  switch, which is what the LNA and rf_term see. ``rl_t_min_db`` is node T
  itself against 50 ohm, low by design.
- ``tp_switch`` gives isolation (off, 50 ohm source, 25 ohm load), on
  resistance, and capacitances from the two-port. Each switch's loss is
  taken from a 24.5 ohm source (node T at tt) with its twin off at node T,
  into its own termination, against an ideal 50 ohm source on the same
  termination. The LNA is taken as S11 = -9 dB at 0, 90, 180 and 270
  degrees, and RFOUT as its pad, rf_term on, the detector while on (1.1 kohm
  and 13 fF, from ``det_cap``), 30 fF of off
  buffer and 10 fF of wire.
- ``tp_term`` gives the real part of rf_term on and its capacitance off.
- ``tp_drivers`` runs a 40 ns transient with every input switched through
  100 ps edges and then held in power-down (enables low, code 31). It gives
  the worst 10-90 % edge, the gate settling of the slowest switches, and the
  drivers' supply current at the end, which includes the gate leakage of
  every switch.
- ``tp_rfpad`` gives the pad capacitance and, from a transient, its supply
  leakage.

Results
-------

Every figure below was made by ``make testpath``, which runs
``signoff sim benches/blocks/testpath.toml BENCH --corner CORNER`` for each
bench and corner. The LNA, detector, buffer and comparator loads are the
estimates above, since those blocks were not included.

.. list-table:: Self-test path at 8 GHz, schematic
   :header-rows: 1

   * - figure
     - target
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - bench
   * - two-code error in the path, dB
     - at most 0.35
     - 0.26
     - 0.24
     - 0.26
     - 0.26
     - 0.24
     - tp_atten
   * - worst step error in the path, dB
     -
     - 0.25
     - 0.24
     - 0.25
     - 0.26
     - 0.24
     - tp_atten
   * - attenuator loss at code 0, dB
     - about 1.5
     - 3.80
     - 3.78
     - 4.64
     - 3.16
     - 3.92
     - tp_atten
   * - RFOUT level at code 0, -10 dBm tone, dBm
     -
     - -28.7
     - -28.3
     - -29.7
     - -28.2
     - -29.4
     - tp_atten
   * - return loss behind the on switch, worst code, dB
     - at least 20
     - 23.4
     - 22.9
     - 20.6
     - 20.9
     - 24.2
     - tp_pad
   * - source behind the on switch, code 0, ohm
     -
     - 48.2 - j6.4
     - 50.4 - j7.2
     - 55.6 - j8.1
     - 43.4 - j5.3
     - 48.6 - j5.9
     - tp_pad
   * - node T, code 0, ohm
     -
     - 24.4
     - 26.2
     - 26.0
     - 23.0
     - 22.7
     - tp_pad
   * - switch isolation, dB
     - at least 50
     - 58.6
     - 58.6
     - 57.2
     - 59.3
     - 57.7
     - tp_switch
   * - switch on resistance, ohm
     -
     - 26.0
     - 26.8
     - 32.8
     - 22.0
     - 27.8
     - tp_switch
   * - switch off capacitance at RFIN or RFOUT, fF
     - small
     - 18.8
     - 19.0
     - 19.5
     - 18.4
     - 18.7
     - tp_switch
   * - switch off capacitance at node T, fF
     -
     - 33.1
     - 33.4
     - 34.6
     - 31.8
     - 32.8
     - tp_switch
   * - S_B loss in its termination, dB
     -
     - 0.33
     - 0.42
     - 0.98
     - -0.11
     - 0.49
     - tp_switch
   * - S_T against S_B loss, worst LNA phase, dB
     - at most 0.1
     - 0.24
     - 0.25
     - 0.28
     - 0.18
     - 0.24
     - tp_switch
   * - R_TERM, ohm
     - set by tp_path
     - 87.8
     - 95.1
     - 97.6
     - 79.0
     - 81.1
     - tp_term
   * - rf_term off capacitance at RFOUT, fF
     -
     - 49.0
     - 48.8
     - 49.6
     - 48.5
     - 49.2
     - tp_term
   * - rf_pad capacitance, fF
     - 95 to 105
     - 99.9
     - 101.5
     - 107.1
     - 92.2
     - 97.7
     - tp_rfpad
   * - worst driver edge, 10-90 %, ps
     - under 100
     - 75
     - 75
     - 92
     - 61
     - 73
     - tp_drivers
   * - slowest switch gate to 90 %, ns
     -
     - 6.8
     - 7.1
     - 7.2
     - 6.5
     - 6.5
     - tp_drivers
   * - drivers' supply current in power-down, nA
     -
     - 14
     - 3.3
     - 11
     - 35
     - 239
     - tp_drivers
   * - one rf_pad's supply leakage, nA
     -
     - 0.004
     - 0.003
     - 0.14
     - 0.004
     - 0.14
     - tp_rfpad

At ff_hot (1.26 V, 85 C) the blocks of this path draw 239 nA from VDD in
power-down, the drivers with the gate leakage of every switch, and 0.4 nA for
the three pads. The attenuator, test pad, switches and termination have no
supply pin of their own.

Misses
------

- The attenuator loses 3.8 dB at code 0 instead of about 1.5 dB, and the tone
  reaches RFOUT about 4.7 dB below the level plan. Lower loss cost more
  step accuracy than the limit allows (note "Attenuator loss at code 0 above
  1.5 dB").
- The loss of S_T and S_B differs by 0.18 to 0.28 dB at the worst LNA phase
  against 0.1 dB. The figure holds the source-match term as well (note
  "S_T and S_B losses differ by more than 0.1 dB").
- rf_pad is 107.1 fF at ss_hot and 92.2 fF at ff_cold, outside 5 % (note
  "rf_pad capacitance outside 5 % at two corners").

The path against S21
--------------------

``tp_path`` holds four copies of the whole IP (``dablna_analog``, schematic)
with the sequencer's levels held: the LNA search, the bypass search at the
same code, and receive mode with 50 ohm ports. It prints ``path_error_db``,
the gain that the two searches would read at one code less the ac S21 at
8 GHz, and ``node_t_step_db``, the step of node T between the searches. Runs
of ``make tp-path CORNER=C``:

.. list-table:: Path error at 8 GHz, dB
   :header-rows: 1

   * - circuit
     - ss_cold
     - tt
     - ff_hot
   * - R_TERM 43.5 ohm of rppd, no Lout
     - 0.94
     - 0.95
     - 1.07
   * - R_TERM 82 ohm of rppd, no Lout
     - 0.86
     - 0.58
     - 0.47
   * - R_TERM 82 ohm of rppd, Lout 1.5 nH at RFOUT
     - 0.15
     - 0.06
     - 0.07

RFOUT carries about 260 fF in every mode: its pad, S_B and R_TERM off, the
detector's input, the follower's output and wire. In the ac S21 that
capacitance loads the follower together with the 50 ohm port; in the bypass
search it loads the 50 ohm source of node T and S_B, so the reference level
at RFOUT fell by about 0.4 dB more than the LNA's output. A larger R_TERM
evens the load that node T sees in the two searches (``node_t_step_db``
from 0.40 to -0.01 dB at tt) but leaves the capacitance. Lout, a 1.5 nH
inductor from RFOUT to ground in ``dablna_analog``, tunes it out at 8 GHz in
every mode; it also matches the receive output better and gives RFOUT its
DC path to ground (note "LNA core: stack, servo and bias" for S22 and the
stability factor with it).

Not run: mismatch samples of the block benches. The crossings of the
specification's ranges beyond the five corners are in the note "Crossings
outside the sign-off corners".
