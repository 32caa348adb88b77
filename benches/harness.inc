* IP AND SEQUENCER
* the logic's inputs come through 100 ohm with 10 fF at each pin; the deck gives clk_src, rst_src,
* en_src, test_src and the limit levels
xdut rfin rfout tone vth en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 cmp vdd 0 dablna_analog
xseq clk rst_n en test cmp lim_lo0 lim_lo1 lim_lo2 lim_lo3 lim_lo4
+ lim_hi0 lim_hi1 lim_hi2 lim_hi3 lim_hi4
+ en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 gain0 gain1 gain2 gain3 gain4 done pass fail range
+ selftest_logic
rclk clk_src clk 100
cclk clk 0 10f
rrst rst_src rst_n 100
crst rst_n 0 10f
ren en_src en 100
cen en 0 10f
rtest test_src test 100
ctest test 0 10f
vdig vddd 0 {vddd}
