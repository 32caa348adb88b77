LNA core: stack, servo and bias
===============================

The core is lna_stack, lna_buffer and lna_bias. M1 (120 um in 60 fingers of
2 um) and M2 (80 um in 40 fingers) share one drain current of about 4 mA at
tt. M1's gate bias VB1 comes from a diode of one M1 finger that carries four
units of the constant-gm current. M2's gate bias VB2 comes from a servo that
holds the drain of a 1/60 replica of the stack at a target voltage, so that
M1's drain sits just above M1's saturation voltage and the rest of the rail
goes to M2 and to the device that sources VB2.

The M1 diode and the stack replica are part of lna_stack, and M4's diode is
part of lna_buffer, so that each is drawn beside the device that it copies.
lna_bias holds the reference, the mirrors and the servo, which reads the
replica's drain on the ``d1r`` pin.

Headroom
--------

At 1.14 V and 85 C (ss_hot) the rail is used as follows, from the receive
operating point of ``signoff sim signoff/dablna.toml sparam --corner ss_hot``
and ``make lna-op CORNER=ss_hot``:

.. list-table::
   :header-rows: 1

   * - part
     - voltage
   * - VDD less VB2 (room of xmfb, which sources VB2)
     - 26 mV
   * - M2's VGS at 4.1 mA, body on the substrate
     - 0.773 V
   * - L3's DC drop (13.5 ohm)
     - 56 mV
   * - M1's VDSAT
     - 0.234 V
   * - M1's VDS above VDSAT
     - 51 mV

ss_hot is the tightest corner. The servo target is 0.12 VDD from a divider
plus half a unit of the core current into the divider's 10 k. The second
part follows the bias current, and with it M1's current and VDSAT, so M1
keeps about 50 mV at every corner while VB2 keeps its room at ss_hot. xmfb
is in triode near the rail at every corner but ff_cold and still sources the
current that the servo's sink takes. Below about 15 mV of room its current
and the output stage's gain fall towards zero, which is the ``vb2_room``
row's limit.

The mirror outputs are 16 um wide PMOS at 1 um length, four times the width
of the first circuit at the same current, so their VDSAT is 0.14 to 0.23 V
over the corners. The M1 and M4 mirrors have series switches of 16 um.

Figures at every corner
-----------------------

From the whole sign-off run ``signoff run signoff/dablna.toml --release`` on
2026-12-25, on the extracted core (lna_stack, lna_buffer and lna_bias as drawn,
fingers merged), with L5 at 1.6 nH, Lout at RFOUT and R_TERM at 88 ohm:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - M1 drain current (mA)
     - 2.42
     - 4.12
     - 4.07
     - 3.91
     - 6.39
   * - node X (V)
     - 0.268
     - 0.342
     - 0.331
     - 0.313
     - 0.406
   * - M1 VDS above VDSAT (mV)
     - 56.6
     - 51.6
     - 50.1
     - 46.9
     - 44.9
   * - VDD less VB2 (mV)
     - 132.1
     - 26.6
     - 141.3
     - 257.9
     - 126.4
   * - xmi1 VDS above VDSAT (mV)
     - 260
     - 170
     - 295
     - 422
     - 325
   * - xmi4 VDS above VDSAT (mV)
     - 244
     - 148
     - 277
     - 407
     - 304
   * - servo phase margin (deg)
     - 66.3
     - 101.0
     - 74.3
     - 58.3
     - 91.5
   * - servo unity-gain frequency (MHz)
     - 16.6
     - 3.3
     - 17.4
     - 27.0
     - 14.5
   * - servo DC loop gain (dB)
     - 45.2
     - 15.9
     - 37.2
     - 52.3
     - 28.2
   * - start-up injector after start (% of the reference)
     - 1.7e-08
     - 4.2e-05
     - 4.6e-05
     - 1.3e-05
     - 2.5e-03
   * - bias reference current at 2 us (uA)
     - 14.5
     - 23.9
     - 21.0
     - 17.6
     - 28.4
   * - lowest S21, 6.2 to 9.7 GHz (dB)
     - 13.58
     - 14.81
     - 15.95
     - 16.39
     - 17.07
   * - S21 at 8 GHz (dB)
     - 16.44
     - 17.78
     - 18.89
     - 19.36
     - 20.17
   * - highest S11 (dB)
     - -12.22
     - -11.21
     - -11.57
     - -11.97
     - -10.69
   * - highest S22 (dB)
     - -9.69
     - -8.28
     - -7.49
     - -7.03
     - -6.23
   * - stability factor mu, lowest
     - 1.193
     - 1.212
     - 1.230
     - 1.243
     - 1.259
   * - highest NF (dB)
     - 2.79
     - 3.39
     - 2.83
     - 2.33
     - 2.96
   * - wake-up to within 1 dB (ns)
     - 73.4
     - 60.9
     - 41.3
     - 58.4
     - 32.8

In the same run the supply power at tt is 12.16 mW, the power-down current at
ff_hot 1.14 uA, and the IIP3 at tt -11.64 dBm (stretch row, met). With L5 at
2.0 nH the IIP3 was -12.17 dBm (note "Linearity of the receive path"), and
the NF row read about 0.2 dB higher before the noise bench's source was
made noiseless (note "Source resistor at 317 K in the noise runs"). Before
Lout, the same core gave S22 of -5.7 dB at tt and -4.6 dB at
ff_hot and mu of 1.004 at tt (``signoff sim signoff/dablna.toml sparam
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot``); Lout took S21 at ss_cold from
11.61 to 12.11 dB and left NF within 0.01 dB. The detector bias current in
the self-test LNA search is 7.02 uA at ss_cold to 16.85 uA at ff_hot (``make
lna-op``, schematic, before the layout).

M1's current spans 2.4 to 6.4 mA because the constant-gm reference rises
with temperature and with the resistor corner. Node X leaves 0.28 to 0.36 V
at ss_cold (0.268 V) and at ff_hot (0.406 V), where the target follows M1's
current.

Operating point
---------------

The buffer rows below are from the follower at 6 mA (see the note on linearity), run
with ``make lna-op`` at each corner after that change; the other rows are
from the runs before it, which the change leaves alone (M1 at tt read
4.065 mA in both).

``make lna-op CORNER=C`` prints VGS, VDS, VDSAT, VTH and the drain current of
every device of the three cells in receive mode, in the self-test LNA search
and in power-down. After L5 went from 2.0 to 1.6 nH, ``make lna-op`` at ss_cold and at ff_hot
on 2026-12-25 read M1 56.8 and 45.1 mV above VDSAT, M2 668 and 507 mV,
M3 595 and 504 mV, and M4 144 and 130 mV, the same in receive mode and in
the self-test LNA search. Against the table below, M1's VDS is the same
and M2's rose by 5 mV at ss_cold and 13 mV at ff_hot. The main
devices in receive mode:

.. list-table::
   :header-rows: 1

   * - device
     - quantity
     - ss_cold
     - tt
     - ff_hot
   * - M1
     - VGS, VDS, VDSAT (V)
     - 0.704, 0.234, 0.178
     - 0.674, 0.275, 0.225
     - 0.650, 0.319, 0.274
   * - M2
     - VGS, VDS, VDSAT (V)
     - 0.741, 0.848, 0.185
     - 0.728, 0.829, 0.238
     - 0.728, 0.790, 0.296
   * - M3
     - VGS, VDS (V), ID (mA)
     - 0.781, 0.805, 3.22
     - 0.776, 0.816, 5.39
     - 0.777, 0.840, 8.35
   * - M4
     - VDS, VDSAT (V)
     - 0.335, 0.195
     - 0.384, 0.246
     - 0.420, 0.300
   * - core reference xma
     - ID (uA)
     - 13.6
     - 21.5
     - 32.1
   * - M1 mirror xmi1
     - VDS, VDSAT (V), ID (uA)
     - 0.396, 0.136, 52.6
     - 0.480, 0.185, 84.1
     - 0.557, 0.233, 126
   * - VB2 source xmfb
     - VDS, VDSAT (V), ID (uA)
     - 0.132, 0.136, 48.2
     - 0.141, 0.185, 74.7
     - 0.126, 0.233, 98.3
   * - stack replica M1r
     - VDS, VDSAT (V)
     - 0.224, 0.178
     - 0.268, 0.225
     - 0.318, 0.275
   * - servo target vref
     - (V)
     - 0.224
     - 0.268
     - 0.320

Devices in triode on purpose, at ss_cold and ff_hot alike:

- the series switches xsi1, xsi4, xst, xsrb and xscs, with 8 to 49 mV across
  them;
- the start-up sense device xms3, which holds st at 12 to 13 mV;
- xmfb, 4 mV (ss_cold) to 106 mV (ff_hot) under its VDSAT.

In power-down every device carries leakage only. The largest at ff_hot are
the 0.22 uA of xmb, which flows through the disable switch xoff1, and the
0.22 uA through M1 and M2. No device that should conduct is cut off, and
none other than those above is in triode.

Servo loop
----------

The servo bench (``benches/servo.sp``) breaks the loop between the servo's
output stage (the ``servo`` pin of lna_bias) and the VB2 net, which carries
the decoupling, the stack replica and M2's gate feed with C2. A 0 V source and
a 0 A current source sit at the break, and two ac runs inject a voltage and
then a current. The loop gain is combined from both runs as in Tian et al.,
Striving for small-signal stability, IEEE Circuits and Devices Magazine,
2001. A 0.4 pF Miller capacitor from the first stage's output to the servo's
output sets the phase margin. The loop gain crosses 0 dB once at every
corner.

Not run
-------

The headroom rows have no mismatch samples, and the core is not drawn yet, so
every figure here is from the schematic with estimated wire loads.
