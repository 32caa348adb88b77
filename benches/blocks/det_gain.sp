det_gain: gain of each detector stage at -31 dBm, settling after 10 dB steps and the held level under RF
.option num_threads=1 reltol=1e-4 rshunt=1e12
.include $ROOT/benches/blocks/det_parts.sp
.param ib=0 threshold=22m az_len=100n

* SEQUENCE
* Auto-zero, then -21 dBm at RFOUT from 250 ns, -31 dBm from 340 ns, -41 dBm
* from 490 ns and -31 dBm again from 580 ns. The comparator strobes every
* 30 ns, 20 ns after each step, as in a search.
vsup vdd 0 {vdd}
vlogic_en en_in 0 pwl(0 0 20n 0 20.1n {vdd})
vlogic_az az_in 0 pwl(0 0 20n 0 20.1n {vdd} {20n+az_len} {vdd} {20.1n+az_len} 0)
vlogic_clk clk_in 0 pulse(0 {vdd} 270n 100p 100p 9.9n 30n)
xdrv_en en_in en en_b vdd 0 det_driver
xdrv_az az_in az az_b vdd 0 det_driver
xdrv_clk clk_in clk clk_b vdd 0 det_driver
xsource en en_b ibias vdd 0 det_source ib={ib}
vth_src vth_ext 0 {threshold}
rth vth_ext vth 1k
vlevel level 0 pwl(0 0 250n 0 250.01n 28.2m 340n 28.2m 340.01n 8.92m 490n 8.92m 490.01n 2.82m 580n 2.82m 580.01n 8.92m)
brf drive 0 v=2.016*v(level)*sin(2*pi*8g*time)
xrf drive rf 0 det_rfout
xdet rf vth az az_b en en_b ibias outp outn vdd 0 detector
xcmp outp outn clk cmp vdd 0 comparator
xcmp_load cmp 0 cap_cmim w=3u l=3u

.control
tran 10p 700n 0 10p
let s = v(outp)-v(outn)+v(vth)
let stage1 = v(xdet.rep)-v(xdet.sig)
let coupled = v(xdet.pre_rep)-v(xdet.pre_sq)
let preamp = v(xdet.pos)-v(xdet.neg)
let follower = v(xdet.buf_p)-v(xdet.buf_n)

* GAINS AT -31 dBM
* Differences from the zero held before the tone, 150 ns into the -31 dBm step.
meas tran rf_pp pp v(rf) from=470n to=490n
meas tran s1_0 avg stage1 from=230n to=249n
meas tran s1_1 avg stage1 from=470n to=489n
meas tran c_0 avg coupled from=230n to=249n
meas tran c_1 avg coupled from=470n to=489n
meas tran p_0 avg preamp from=230n to=249n
meas tran p_1 avg preamp from=470n to=489n
meas tran f_0 avg follower from=230n to=249n
meas tran f_1 avg follower from=470n to=489n
meas tran s_0 avg s from=230n to=249n
meas tran s_1 avg s from=470n to=489n
let rf_dbm = 10*log10((rf_pp/2)^2/(2*50)/1m)
let stage1_mv = 1000*(s1_1-s1_0)
let couple_gain = (c_1-c_0)/(s1_1-s1_0)
let preamp_gain = (p_1-p_0)/(c_1-c_0)
let follower_gain = (f_1-f_0)/(p_1-p_0)
let hold_gain = (s_1-s_0)/(f_1-f_0)
let s_mv = 1000*(s_1-s_0)

* SETTLING
* Read 19.8 ns after each step, when the sequencer strobes, against the
* level reached later in the same step.
meas tran down_20 find s at=359.8n
meas tran up_20 find s at=599.8n
meas tran up_end avg s from=680n to=699n
let settle_down_pct = 100*(down_20-s_1)/(s_1-s_0)
let settle_up_pct = 100*(up_20-up_end)/(up_end-s_0)

* STAGE TIME CONSTANT
* stage1 falls from its -21 dBm level towards its -31 dBm level after 340 ns.
meas tran s1_high avg stage1 from=330n to=339n
let s1_mark = s1_1+(s1_high-s1_1)*exp(-1)
meas tran t_mark when stage1=$&s1_mark fall=1 from=340n
let tau_ns = 1e9*(t_mark-340n)
meas tran s_high avg s from=330n to=339n
let s_mark = s_1+(s_high-s_1)*exp(-1)
meas tran t_out when s=$&s_mark fall=1 from=340n
let out_tau_ns = 1e9*(t_out-340n)

* HELD LEVEL UNDER RF
meas tran s_late avg s from=680n to=699n
let s_drift_mv = 1000*(s_late-s_1)
print rf_dbm stage1_mv couple_gain preamp_gain follower_gain hold_gain s_mv settle_down_pct settle_up_pct tau_ns out_tau_ns s_drift_mv
.endc
.end
