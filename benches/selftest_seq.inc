.subckt selftest_logic clk rst_n en test cmp
+ lim_lo0 lim_lo1 lim_lo2 lim_lo3 lim_lo4 lim_hi0 lim_hi1 lim_hi2 lim_hi3 lim_hi4
+ en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 gain0 gain1 gain2 gain3 gain4 done pass fail range

* INPUT BRIDGES
ain [clk rst_n en test cmp lim_lo0 lim_lo1 lim_lo2 lim_lo3 lim_lo4
+ lim_hi0 lim_hi1 lim_hi2 lim_hi3 lim_hi4]
+ [d_clk d_rst_n d_en d_test d_cmp d_lo0 d_lo1 d_lo2 d_lo3 d_lo4
+ d_hi0 d_hi1 d_hi2 d_hi3 d_hi4] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p

* SEQUENCER
* make rtl compiles the vvp file. The shim maps the first node of each list
* to the top bit of the wrapper's vector, so both lists run from the top down.
aseq [d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_cmp d_test d_en d_rst_n d_clk]
+ [d_range d_fail d_pass d_done d_gain4 d_gain3 d_gain2 d_gain1 d_gain0
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_strobe d_az d_en_det d_en_term
+ d_en_sb d_en_st d_en_lna d_en_bias] logic_sim
.model logic_sim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/selftest_cosim.vvp"] delay=10p

* OUTPUT BRIDGES
aout [d_en_bias d_en_lna d_en_st d_en_sb d_en_term d_en_det d_az d_strobe
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_gain0 d_gain1 d_gain2 d_gain3 d_gain4
+ d_done d_pass d_fail d_range]
+ [en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 gain0 gain1 gain2 gain3 gain4 done pass fail range]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends selftest_logic
