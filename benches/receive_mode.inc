* RECEIVE-MODE LEVELS
* what the sequencer drives with EN high and no self-test running
vc_bias en_bias 0 {vddd}
vc_lna en_lna 0 {vddd}
vc_st en_st 0 0
vc_sb en_sb 0 0
vc_term en_term 0 0
vc_det en_det 0 0
vc_az az 0 0
vc_strobe strobe 0 0
vc_code0 code0 0 {vddd}
vc_code1 code1 0 {vddd}
vc_code2 code2 0 {vddd}
vc_code3 code3 0 {vddd}
vc_code4 code4 0 {vddd}
ccmp cmp 0 2f
vvth vth_src 0 20m
rvth vth_src vth 1k
