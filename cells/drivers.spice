.subckt drivers en_bias en_lna en_st en_sb en_term en_det az strobe code0 code1 code2 code3 code4
+ en_bias_t en_bias_b en_lna_t en_lna_b en_st_t en_st_b en_sb_t en_sb_b en_term_t en_term_b
+ en_det_t en_det_b az_t az_b strobe_t strobe_b code0_t code0_b code1_t code1_b code2_t code2_b
+ code3_t code3_b code4_t code4_b vdd vss

* Each input drives one inverter to NAME_b, which drives a second inverter to NAME_t. The first
* stage also carries the second's gate, so it is sized for both. Edges are under 100 ps at every
* corner (ss_hot is the slowest). Every PMOS is 0.2 um long, because at ff_hot a 0.13 um PMOS
* leaks 4 nA/um and a 0.2 um one 1 nA/um; the NMOS stay at 0.13 um, which leaks least (1.8 nA/um).
* Outputs that feed a 20 kohm gate resistor need a driver of a few hundred ohm, or the divider
* holds the pin below 90 % until the gate behind it has charged.

* EN_BIAS
* lna_bias bias and bias_b, 20 fF each
xpb_bias en_bias_b en_bias vdd vdd sg13_lv_pmos w=9u l=0.2u ng=4
xnb_bias en_bias_b en_bias vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xpt_bias en_bias_t en_bias_b vdd vdd sg13_lv_pmos w=7.5u l=0.2u ng=4
xnt_bias en_bias_t en_bias_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* EN_LNA
* lna_bias lna and lna_b, 20 fF each
xpb_lna en_lna_b en_lna vdd vdd sg13_lv_pmos w=9u l=0.2u ng=4
xnb_lna en_lna_b en_lna vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xpt_lna en_lna_t en_lna_b vdd vdd sg13_lv_pmos w=7.5u l=0.2u ng=4
xnt_lna en_lna_t en_lna_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* EN_ST
* two gate resistors on en_st_t (10 kohm), one on en_st_b
xpb_st en_st_b en_st vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnb_st en_st_b en_st vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt_st en_st_t en_st_b vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnt_st en_st_t en_st_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* EN_SB
* as EN_ST
xpb_sb en_sb_b en_sb vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnb_sb en_sb_b en_sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt_sb en_sb_t en_sb_b vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnt_sb en_sb_t en_sb_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* EN_TERM
* one gate resistor on en_term_t, en_term_b unused
xpb_term en_term_b en_term vdd vdd sg13_lv_pmos w=3u l=0.2u ng=2
xnb_term en_term_b en_term vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpt_term en_term_t en_term_b vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xnt_term en_term_t en_term_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* EN_DET
* lna_bias det and detector en on each side, 40 fF
xpb_det en_det_b en_det vdd vdd sg13_lv_pmos w=16u l=0.2u ng=8
xnb_det en_det_b en_det vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xpt_det en_det_t en_det_b vdd vdd sg13_lv_pmos w=12u l=0.2u ng=6
xnt_det en_det_t en_det_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* AZ
* detector az and az_b, 20 fF each
xpb_az az_b az vdd vdd sg13_lv_pmos w=9u l=0.2u ng=4
xnb_az az_b az vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xpt_az az_t az_b vdd vdd sg13_lv_pmos w=7.5u l=0.2u ng=4
xnt_az az_t az_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1

* STROBE
* comparator clk 60 fF on strobe_t, 10 fF on strobe_b
xpb_strobe strobe_b strobe vdd vdd sg13_lv_pmos w=14u l=0.2u ng=6
xnb_strobe strobe_b strobe vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
xpt_strobe strobe_t strobe_b vdd vdd sg13_lv_pmos w=18u l=0.2u ng=9
xnt_strobe strobe_t strobe_b vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* CODE0
* two shunt gate resistors on codeK_t (10 kohm), the bypass gate resistor on codeK_b
xpb_c0 code0_b code0 vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnb_c0 code0_b code0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt_c0 code0_t code0_b vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnt_c0 code0_t code0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* CODE1
* as CODE0
xpb_c1 code1_b code1 vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnb_c1 code1_b code1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt_c1 code1_t code1_b vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnt_c1 code1_t code1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* CODE2
* as CODE0
xpb_c2 code2_b code2 vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnb_c2 code2_b code2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt_c2 code2_t code2_b vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnt_c2 code2_t code2_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* CODE3
* as CODE0
xpb_c3 code3_b code3 vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnb_c3 code3_b code3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt_c3 code3_t code3_b vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnt_c3 code3_t code3_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* CODE4
* as CODE0
xpb_c4 code4_b code4 vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnb_c4 code4_b code4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpt_c4 code4_t code4_b vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4
xnt_c4 code4_t code4_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends drivers
