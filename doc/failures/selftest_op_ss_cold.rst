Self-test operating point failed at ss_cold
===========================================

In the first full sign-off run the self-test deck at ss_cold (1.14 V, -40 C)
stopped before the transient began: dynamic gmin stepping, true gmin stepping
and source stepping all failed, and every node voltage came out as NaN. The
deck ran with reltol of 1e-4. With EN low, the LNA, bias, detector and test
path are all off at time zero, and at -40 C the off devices carry so little
current that the Newton iteration cannot meet a relative tolerance of 1e-4.

Adding ``rshunt`` of 1e12 ohm, a gmin of 1e-10, 1 Mohm on RFIN and RFOUT,
EN or TEST high at time zero, or RST_N high did not help (one ``op`` each at
ss_cold). reltol of 3e-4 and of 1e-3 both converged.

The self-test deck now runs at reltol 5e-4 with a 15 ps step limit. On the
earlier detector (rhigh tails) at tt the unquantised gain came out as
follows, which sets the choice:

.. list-table::
   :header-rows: 1

   * - reltol
     - step limit
     - codes LNA / bypass
     - unquantised gain, dB
     - run time, min
   * - 1e-4
     - 10 ps
     - 23 / 5
     - 17.76
     - 17.7
   * - 3e-4
     - 15 ps
     - 23 / 5
     - 17.64
     - 13.1
   * - 5e-4
     - 15 ps
     - 23 / 5
     - 17.33
     - 9.5
   * - 1e-3
     - 20 ps
     - 23 / 7
     - 16.54
     - 7.5

At 1e-3 the bypass crossing moves by about 1.2 dB, which is the truncation
error on the detector's floating nodes. 5e-4 stays within 0.45 dB of the
1e-4 run and fits the self-test's 13 runs into the sign-off time.

With the shorter sequence and the present detector the deck runs at reltol
7e-4, the value at which the first attenuator code change at ss_cold no
longer stops on a time step too small (1e-3 did), with the 15 ps step limit
and 1 Tohm shunts (``rshunt``). Its accuracy against a run at reltol 1e-4
and a 10 ps step is in the detector note, section "Run time".
