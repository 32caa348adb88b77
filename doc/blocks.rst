Blocks and their ports
======================

Every block is one subcircuit in one file, ``cells/NAME.spice``, named as the
file. Supplies are ``vdd`` and ``vss`` and come last. A control pair such as
``on on_b`` is driven rail to rail by the drivers block, ``on`` at VDD when the
function is active.

Signal path
-----------

.. list-table::
   :header-rows: 1

   * - block
     - pins
     - notes
   * - ind_q10
     - ``a b`` (param ``l``)
     - series L and R = 2 pi 8 GHz L / 10
   * - rf_pad
     - ``pad vdd vss``
     - diodevdd_2kv, diodevss_2kv and a cap_cmim, 100 fF in all at 0 V
   * - lna_input
     - ``rfin g1 vss``
     - Lsh from rfin to vss, Cin in series, Lg to M1's gate
   * - lna_stack
     - ``g1 s1 d1 x d2 vb1 vb2 d1r sense vdd vss``
     - M1, M2, C2, C3, gate bias resistors, damping, and the 8/60 stack copy
       whose drains are ``sense`` (M2R, tied to vb1 in lna_core) and ``d1r``
       (M1R); Ls, L3 and L5 sit outside between s1 and vss, d1 and x, d2
       and vdd
   * - lna_buffer
     - ``in out vb4 sense vdd vss``
     - M3 source follower, M4 sink, the 1/20 follower copy whose drain is
       ``sense``, output DC block
   * - lna_bias
     - ``bias bias_b lna lna_b det det_b vb1 vb2 servo d1r vb4 sense4 idet vdd vss``
     - constant-gm reference with start-up, the current into the stack copy
       (VB1), the VB4 loop around the follower copy (``sense4``), and the
       VB2 servo, which holds ``d1r``;
       ``idet`` sources the detector's bias current while ``det`` is high;
       ``servo`` is the VB2 servo's output stage, tied to ``vb2`` in
       lna_core, and is a pin of its own so that the servo bench can break
       the loop there
   * - lna_core
     - ``g1 s1 d1 x d2 out bias bias_b lna lna_b det det_b idet vdd vss``
     - lna_stack, lna_buffer and lna_bias: the core that is drawn

Self-test path
--------------

.. list-table::
   :header-rows: 1

   * - block
     - pins
     - notes
   * - attenuator
     - ``in out c0 c0_b c1 c1_b c2 c2_b c3 c3_b c4 c4_b vss``
     - bit k high inserts 2^k dB
   * - test_pad
     - ``in out vss``
     - fixed pi pad in rppd after the attenuator; ``out`` is node T
   * - rf_switch
     - ``a b on on_b vss``
     - series-shunt-series; S_T from node T to RFIN, S_B from node T to RFOUT
   * - rf_term
     - ``rf on on_b vss``
     - 50 ohm to vss at RFOUT while ``on`` is high
   * - detector
     - ``rf vth az az_b en en_b ibias outp outn vdd vss``
     - squarer at RFOUT with auto-zero; ``outp`` above ``outn`` when the
       detected level is above the threshold that ``vth`` sets
   * - comparator
     - ``inp inn clk out vdd vss``
     - StrongARM and SR latch; ``out`` high when ``inp`` was above ``inn`` at
       the last rising edge of ``clk``, held while ``clk`` is low
   * - drivers
     - inputs ``en_bias en_lna en_st en_sb en_term en_det az strobe code0
       code1 code2 code3 code4``, then for each input NAME the outputs
       ``NAME_t NAME_b``, then ``vdd vss``
     - inverter chains on VDD, edges under 100 ps at their loads

Top level
---------

``dablna_analog`` has the pins ``rfin rfout tone vth en_bias en_lna en_st
en_sb en_term en_det az strobe code0 code1 code2 code3 code4 cmp vdd vss``.
The control inputs come from the sequencer through 100 ps bridges, and
``cmp`` returns the comparator's decision to it.

.. list-table:: Control wiring inside dablna_analog
   :header-rows: 1

   * - driver outputs
     - load
   * - ``en_bias_t en_bias_b``
     - lna_bias ``bias bias_b``
   * - ``en_lna_t en_lna_b``
     - lna_bias ``lna lna_b`` (M1 and M4 mirrors, VB2)
   * - ``en_det_t en_det_b``
     - lna_bias ``det det_b``, detector ``en en_b``
   * - ``en_st_t en_st_b``, ``en_sb_t en_sb_b``
     - S_T, S_B
   * - ``en_term_t en_term_b``
     - rf_term
   * - ``az_t az_b``
     - detector
   * - ``strobe_t``
     - comparator ``clk``
   * - ``codeK_t codeK_b``
     - attenuator ``cK cK_b``
