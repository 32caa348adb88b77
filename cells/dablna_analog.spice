.subckt dablna_analog rfin rfout tone vth en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 cmp vdd vss

* PADS
xpad_in rfin vdd vss rf_pad
xpad_out rfout vdd vss rf_pad
xpad_tone tone vdd vss rf_pad

* RECEIVE PATH
xinput rfin g1 vss lna_input
xls s1 vss ind_q10 l=0.16n
xl3 d1 x ind_q10 l=2.3n
* L5 resonates the second stage's output above the band centre, which flattens S21 against the
* first tank's tilt; 1.2 k across it lowers the drawn core's peak near 9 GHz, so the band keeps
* 1.3 dB of ripple at every corner. RD2 sits with L5, outside the drawn core.
xl5 d2 vdd ind_q10 l=1.25n
xrd2 d2 vdd vss rppd w=1u l=4.4u b=0
xcore g1 s1 d1 x d2 rfout en_bias_t en_bias_b en_lna_t en_lna_b en_det_t en_det_b idet vdd vss lna_core
* RFOUT carries about 260 fF in every mode (pad, S_B and R_TERM off, the detector's input, the
* follower's output and wire). Lout tunes it out in the band and gives RFOUT its DC path to ground,
* so the receive output is matched and both self-test searches see a real load at RFOUT
xlout rfout vss ind_q10 l=1.8n

* SELF-TEST PATH
xatten tone atn code0_t code0_b code1_t code1_b code2_t code2_b code3_t code3_b code4_t code4_b vss attenuator
xtpad atn node_t vss test_pad
xst node_t rfin en_st_t en_st_b vss rf_switch
xsb node_t rfout en_sb_t en_sb_b vss rf_switch
xterm rfout en_term_t en_term_b vss rf_term
xdet rfout vth az_t az_b en_det_t en_det_b idet outp outn vdd vss detector
xcmp outp outn strobe_t cmp vdd vss comparator

* DRIVERS
xdrv en_bias en_lna en_st en_sb en_term en_det az strobe code0 code1 code2 code3 code4
+ en_bias_t en_bias_b en_lna_t en_lna_b en_st_t en_st_b en_sb_t en_sb_b en_term_t en_term_b
+ en_det_t en_det_b az_t az_b strobe_t strobe_b code0_t code0_b code1_t code1_b code2_t code2_b
+ code3_t code3_b code4_t code4_b vdd vss drivers

* WIRE LOADS
* inductor leads and pad routing, 10 fF each; short nets inside the self-test path, 5 fF
xw_rfin rfin vss cparasitic c=10f
xw_rfout rfout vss cparasitic c=10f
xw_g1 g1 vss cparasitic c=10f
xw_s1 s1 vss cparasitic c=10f
xw_d1 d1 vss cparasitic c=10f
xw_x x vss cparasitic c=10f
xw_d2 d2 vss cparasitic c=10f
xw_tone tone vss cparasitic c=10f
xw_atn atn vss cparasitic c=5f
xw_t node_t vss cparasitic c=5f
xw_idet idet vss cparasitic c=5f
xw_outp outp vss cparasitic c=3f
xw_outn outn vss cparasitic c=3f
xw_clk strobe_t vss cparasitic c=5f
.ends dablna_analog
