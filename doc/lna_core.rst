LNA core: stack, servo and bias
===============================

The core is lna_stack, lna_buffer and lna_bias. M1 (120 um in 60 fingers of
2 um) and M2 (80 um in 60 fingers of 1.33 um) share one drain current of
about 3.3 mA at tt, and the follower M3 runs at 1.81 mA from its sink M4.
Supply power in receive mode is 7.00 mW at tt.

Bias copies
-----------

Each bias is set on a copy of the device it biases, held at that device's
own drain voltage:

- M1 and M2 have a copy of eight fingers each (M1R, M2R), written as four
  two-finger instances and drawn between the two halves of each array with
  the same RF generator. lna_core ties M2R's drain to VB1, so the copy is a
  diode through M2R: xmi1 in lna_bias drives about 20 units of the constant-gm
  current into it, and VB1, M1R's gate, settles where M1R carries that
  current. The VB2 servo holds M1R's drain d1r at its target, and R3R copies
  L3's DC drop, so M1 runs at the copy's current density and drain voltage.
  This loop crosses unity at 0.54 to 0.83 GHz with 90.0 to 92.0 degrees of
  phase margin over the corners (servo bench in the whole run below).
- The follower has a copy of two fingers of M3 over two of M4 (M3R, M4R)
  between the halves of its arrays. The VB4 loop drives M4's gate so that
  the copy's current drops one unit's voltage across rs4, against rref.
  M4 and M4R are each two 0.2 um devices in series with both gates on VB4
  (M4 over M4S, M4R over M4RS, drawn as two rows that share a guard ring):
  in receive the lower one runs in triode and the pair acts as one 0.4 um
  device, and in power-down the node between them rises and holds the upper
  one below its threshold (note "Power-down current above 2 uA once VDDD is
  counted").

The copy of M1 carries 8/60 of the stack current, 0.45 mA at tt. Its
fingers set much of the spread of M1's current, and a copy of twice the
fingers would take the spread from about 3.0 % to about 2.8 % (sigma over 36
samples at tt on the schematic) for another 0.54 mW, which the 7.5 mW
budget does not hold (note "M1's current spread over mismatch samples").

M2R's drain sits at VB1, so it runs at 0.24 to 0.43 V of VDS where M2 has
0.79 to 0.89 V, and at ff_hot it is 63 mV into triode. Its source, and with
it d1r, therefore sits 20 to 48 mV under M1's drain over the corners, which
adds to M1's margin. M3R is 22 mV into triode at ff_hot, which leaves M4R
10 mV under M4's drain. The current per finger of M1 and of M1R agree within
0.5 % at ss_cold and at ff_hot, and those of M4 and M4R within 0.3 % at
every corner (``make lna-op``, 2026-12-26).

Headroom
--------

At 1.14 V and 85 C (ss_hot) the rail is used as follows, from ``make lna-op
CORNER=ss_hot`` on the schematic:

.. list-table::
   :header-rows: 1

   * - part
     - voltage
   * - VDD less VB2 (room of xmfb, which sources VB2)
     - 67.6 mV
   * - M2's VGS at 3.11 mA, body on the substrate
     - 0.740 V
   * - L3's DC drop
     - 35 mV
   * - Ls's DC drop
     - 2.5 mV
   * - M1's VDSAT
     - 0.216 V
   * - M1's VDS above VDSAT
     - 79 mV

ss_hot is the tightest corner for VB2. The servo target is 0.12 VDD from a
divider plus half a unit of the core current into the divider's 10 k, so it
follows M1's current and VDSAT. d1r sits 30 mV under M1's drain here,
because M2R is nearer triode than M2. xmfb runs in triode near the rail at
every corner but ff_cold and still sources the current that the servo's
sink takes. Below about 15 mV of room its current and the output stage's
gain fall towards zero, which is the ``vb2_room`` row's limit.

Figures at every corner
-----------------------

From ``signoff run signoff/dablna.toml`` in ``.ci/run`` on a clean clone of
commit 5203d54 on 2026-12-26, on the extracted core (lna_stack, lna_buffer
and lna_bias as drawn, fingers merged); every row passed there but the two
power-down rows:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - M1 drain current (mA)
     - 2.18
     - 3.07
     - 3.33
     - 3.53
     - 4.93
   * - node X (V)
     - 0.283
     - 0.331
     - 0.341
     - 0.346
     - 0.420
   * - M1 VDS above VDSAT (mV)
     - 85.3
     - 78.2
     - 89.5
     - 100.3
     - 108.9
   * - VDD less VB2 (mV)
     - 115.7
     - 71.5
     - 147.1
     - 224.0
     - 145.6
   * - lowest S21, 6.2 to 9.7 GHz (dB)
     - 11.06
     - 11.58
     - 13.34
     - 14.69
     - 14.78
   * - S21 ripple in band (dB)
     - 1.41
     - 1.09
     - 1.06
     - 1.19
     - 1.29
   * - highest S11 (dB)
     - -9.61
     - -10.45
     - -10.67
     - -10.77
     - -11.15
   * - highest S22 (dB)
     - -17.57
     - -16.85
     - -15.72
     - -13.67
     - -13.66
   * - lowest mu
     - 1.208
     - 1.211
     - 1.233
     - 1.257
     - 1.261
   * - highest NF in band (dB)
     - 3.74
     - 4.68
     - 3.90
     - 3.13
     - 4.13
   * - supply power (mW)
     - 4.42
     - 5.39
     - 7.00
     - 8.06
     - 10.64
   * - phase margin, VB2 servo (deg)
     - 65.6
     - 85.1
     - 66.5
     - 52.4
     - 77.4
   * - phase margin, VB1 loop (deg)
     - 91.3
     - 92.2
     - 91.3
     - 90.1
     - 92.0
   * - phase margin, VB4 loop (deg)
     - 57.5
     - 63.6
     - 55.8
     - 47.2
     - 55.5
   * - wake-up to 1 dB (ns)
     - 94.0
     - 111.7
     - 77.3
     - 51.3
     - 67.4

Over 8 fixed-seed samples the same run read M1 at least 67.4 mV above VDSAT
and VB2 at least 56.2 mV under VDD at ss_hot and ff_hot, the spread of M1's
current at tt 3.18 % of its mean, and at ss_cold M1 at least 74.1 mV and M2
at least 646.0 mV above VDSAT. The VB4 loop's 47.2 degrees at ff_cold is the
thinnest margin of the core against its 45 degree row. The IIP3 at tt is
-14.14 dBm against the stretch row's -12 dBm (note "Linearity of the
receive path"). The power-down current at ff_hot is 0.79 uA into VDD and
2.69 uA into VDDD from the sequencer, 3.48 uA against 2 uA (note
"Power-down current above 2 uA once VDDD is counted").

Operating point
---------------

``make lna-op CORNER=C`` prints VGS, VDS, VDSAT, VTH and the drain current of
every device of the three cells in receive mode, in the LNA search, in the
bypass search and in power-down, on the schematic. It was run at all five
corners on 2026-12-26. The main devices in receive mode:

.. list-table::
   :header-rows: 1

   * - device
     - quantity
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - M1
     - ID (mA)
     - 2.18
     - 3.07
     - 3.33
     - 3.53
     - 4.93
   * - M1
     - VDS, VDSAT (V)
     - 0.257, 0.171
     - 0.294, 0.216
     - 0.301, 0.211
     - 0.304, 0.204
     - 0.361, 0.251
   * - M2
     - VGS, VDS, VDSAT (V)
     - 0.741, 0.843, 0.181
     - 0.738, 0.790, 0.229
     - 0.712, 0.838, 0.225
     - 0.690, 0.891, 0.219
     - 0.695, 0.809, 0.274
   * - follower M3, M4
     - ID (mA)
     - 1.29
     - 1.60
     - 1.81
     - 2.03
     - 2.49
   * - M4 (upper)
     - VDS, VDSAT (V)
     - 0.337, 0.205
     - 0.338, 0.272
     - 0.409, 0.254
     - 0.477, 0.238
     - 0.468, 0.313
   * - M4S (lower)
     - VDS (V)
     - 0.078
     - 0.104
     - 0.101
     - 0.096
     - 0.130
   * - copy M1R
     - ID (uA), VDS (V)
     - 293, 0.237
     - 410, 0.267
     - 445, 0.273
     - 475, 0.278
     - 658, 0.317
   * - copy M2R
     - VDS, VDSAT (V)
     - 0.430, 0.193
     - 0.370, 0.243
     - 0.340, 0.243
     - 0.315, 0.240
     - 0.243, 0.306
   * - core branch xma
     - ID (uA)
     - 30.6
     - 39.6
     - 43.6
     - 47.9
     - 61.4
   * - VB1 source xmi1
     - VDS, VDSAT (V)
     - 0.353, 0.137
     - 0.351, 0.202
     - 0.438, 0.182
     - 0.524, 0.156
     - 0.519, 0.226
   * - VB2 source xmfb
     - VDS, VDSAT (V)
     - 0.116, 0.141
     - 0.071, 0.206
     - 0.147, 0.186
     - 0.224, 0.161
     - 0.145, 0.230
   * - servo target vref, d1r, d1
     - (V)
     - 0.235, 0.237, 0.259
     - 0.266, 0.267, 0.296
     - 0.270, 0.273, 0.304
     - 0.275, 0.278, 0.307
     - 0.314, 0.317, 0.365

M1's current spans 2.2 to 4.9 mA because the constant-gm reference rises
with temperature and with the resistor corner, and the follower's 1.3 to
2.5 mA with it. The operating points in the LNA search are those of receive
mode. In the bypass search the stack and the follower are off and the bias
core, the VB4 and servo references and the detector's current stay on.

Devices in triode on purpose:

- the series switches xsi1, xst4, xst, xsrb, xscs, xsl and xsr, with a few
  to 130 mV across them, and xsb in Mb's drain, with 38 to 57 mV;
- the lower halves M4S and M4RS of the follower's sink and its copy, with
  78 to 130 mV across them;
- the start-up sense device xms3, which holds st at 13 to 18 mV;
- xmfb, 25 mV (ss_cold) to 135 mV (ss_hot) under its VDSAT at every corner
  but ff_cold.

M2R is 63 mV into triode at ff_hot and M3R 22 mV, as the bias copies section
says. No other device that conducts is in triode, and none that should
conduct is cut off. In power-down every device carries leakage only; the
largest at ff_hot are the 0.22 uA through M1 and M2 (VB2 parks at VDD, see
"Wake-up"), 0.047 uA through M3, M4 and M4S, 0.040 uA through the disable
switch xoff1 and 0.033 uA through xsb and Mb.

Loops
-----

The servo bench (``benches/servo.sp``) breaks each loop with a 0 V source
and a 0 A current source and combines a voltage and a current injection as
in Tian et al., Striving for small-signal stability, IEEE Circuits and
Devices Magazine, 2001. It breaks the VB2 servo between its output stage and
the VB2 net, the VB1 loop between the VB1 net and M2R's drain, and the VB4
loop at the copy's sense node. Each loop gain crosses 0 dB once at every
corner.

Wake-up
-------

From EN the constant-gm core starts and settles over about 100 ns, VB1 and
the servo follow, and the VB4 loop starts only once the core is up and then
slews its 20 uA tail into CD4, about 0.9 pF at 24 um. On the extracted core
before the two-device M4 (CD4 at 25.8 um), at ss_hot VB4 reached its final
value about 130 ns after EN, and the VB2 servo first pulled VB2 down to
0.69 V while the copy's drain was high, which drove VB1 up to 0.98 V and the
stack's drains near ground before the loops settled (a copy of the wake-up
deck with the bias nodes saved, 2026-12-25). The two-device M4 made the
wake-up 8 to 16 ns slower at CD4's old size, and CD4 at 24 um takes back
most of it while keeping the VB4 loop's phase margin at 47.2 degrees or
more (at 20 um it fell to 39.8 degrees at ff_cold). The output now comes
within 1 dB of its final value 111.7 ns after EN at ss_hot and 94.0 ns at
ss_cold (``.ci/run``, commit 5203d54), against the 250 ns row and the
100 ns stretch row, which stays open at ss_hot in ``signoff/pending``. The self-test
gives the bias 200 ns and the LNA 160 ns for the same reason (note
"Self-test wrong at the slow corners on the redrawn core").

