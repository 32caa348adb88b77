Sizing of the input device M1
=============================

M1 is sized by power-constrained noise optimisation at the stack current of
4 mA, and then checked against the bandwidth that S11 needs over 6.2 to
9.7 GHz. We take the optimisation from the reference paper, Systematic
Approaches of UWB Low-Power CMOS LNA with Body Biased Technique (Section 2.1,
Equation 1), in the usual form

   W_opt = 1 / (3 omega L Cox Rs)

with omega at the band centre, sqrt(6.2 x 9.7) = 7.75 GHz, Rs = 50 ohm and
L = 0.13 um.

Device data
-----------

The product L Cox was not taken from the PDK documents. We read it off the
RF model (``sg13_lv_nmos``, ``rfmode=1``, 16 two-finger devices in parallel
with ``m=16``) from Y-parameters at 8 GHz, with VDS = 0.6 V and 4 mA, at tt
(``signoff sim benches/blocks/lna.toml lna_m1_char --corner tt``):

.. list-table::
   :header-rows: 1

   * - W
     - Cgg
     - Cgd
     - gm
     - fT
   * - 80 um
     - 144 fF
     - 41 fF
     - 29.5 mS
     - 33 GHz
   * - 120 um
     - 197 fF
     - 58 fF
     - 34.8 mS
     - 28 GHz
   * - 160 um
     - 249 fF
     - 74 fF
     - 38.7 mS
     - 25 GHz

Cgs = Cgg - Cgd is 1.16 fF per um. With Cgs = (2/3) W L Cox this gives
L Cox = 1.74 fF/um.

Optimum and bandwidth
---------------------

- W_opt = 1 / (3 x 2 pi 7.75 GHz x 1.74 fF/um x 50 ohm) = 79 um.
- At this width Cgs is 92 fF and the input Q, 1 / (omega Cgs Rs), is 4.5. This
  is the known optimum of the power-constrained case.
- A single series resonator of that Q gives only about -3 dB of S11 at the band
  edges, so -6 dB would need a Q near 2.5 (finding DR8 of the plan's review).
  The second-order match (Lsh and Cin at RFIN, then Lg and Ls with Cgs) widens
  the band. Miller capacitance through Cgd (41 fF) adds to Cgs, because the
  first stage's gain is held near 2 by the 268 ohm across L3.
- The first circuit therefore kept the noise optimum, W = 80 um (40 fingers
  of 2 um, ``m=20`` of a two-finger device), rather than widening M1 for
  bandwidth.

First circuit
-------------

The matching elements were then tuned by simulation over the band at tt, with
stand-in capacitances of 140 fF at RFIN and 170 fF at RFOUT for the pads and
the self-test blocks. ``signoff sim benches/blocks/lna.toml lna_ac --corner
tt`` on the LNA with its own bias gave S11 at most -10.2 dB, NF at most
3.39 dB and S21 from 15.9 to 18.3 dB, at 4.2 mA in M1. The figures of the
whole IP, with its real pads and self-test blocks, are in the README.

Width for headroom
------------------

At 80 um M1's VDSAT was 0.26 V at ss_hot and 0.31 V at ff_hot, which left too
little of the rail for M2 and VB2 (see the failure note Stack out of headroom
at the hot corners). M1 is now 120 um (60 fingers of 2 um, ``m=30``), 1.5
times the noise optimum, with Cgs near 140 fF. Its VDSAT is 0.23 V at ss_hot
and 0.27 V at ff_hot. The match was retuned at tt and ss_cold together (Lsh
3.5 nH, Cin 1.29 pF, Lg 1.22 nH, Ls 0.125 nH).

``signoff sim benches/blocks/lna.toml lna_ac --corner tt`` then gave S11 at
most -8.8 dB, NF at most 3.24 dB and S21 from 14.9 to 18.5 dB at 4.07 mA in
M1. On the whole IP, ``signoff sim signoff/dablna.toml noise`` at the five
corners gave NF at most 3.87 dB (ss_hot), against 4.13 dB for the first
circuit.
