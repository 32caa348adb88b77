det_az: detector zero after auto-zero, its hold over 600 ns, and what a part reads without signal
.option num_threads=1 reltol=1e-4 rshunt=1e12
.include $ROOT/benches/blocks/det_parts.sp
.param ib=0 threshold=22m az_len=100n

* SEQUENCE
* en and az rise together at 20 ns while ibias ramps over 40 ns, as the bias
* starts; az falls 160 ns later. Twelve strobes follow at the self-test pace
* with RFOUT quiet.
vsup vdd 0 {vdd}
vdet vdd_det vdd 0
vlogic_en en_in 0 pwl(0 0 20n 0 20.1n {vdd})
vlogic_az az_in 0 pwl(0 0 20n 0 20.1n {vdd} {20n+az_len} {vdd} {20.1n+az_len} 0)
vlogic_clk clk_in 0 pulse(0 {vdd} 350n 100p 100p 9.9n 30n 12)
xdrv_en en_in en en_b vdd 0 det_driver
xdrv_az az_in az az_b vdd 0 det_driver
xdrv_clk clk_in clk clk_b vdd 0 det_driver
xsource en en_b ibias vdd 0 det_source ib={ib}
vth_src vth_ext 0 {threshold}
rth vth_ext vth 1k
vdrive drive 0 0
xrf drive rf 0 det_rfout
xdet rf vth az az_b en en_b ibias outp outn vdd_det 0 detector
xcmp outp outn clk cmp vdd 0 comparator
xcmp_load cmp 0 cap_cmim w=3u l=3u

.control
tran 0.1n 850n 0 0.1n
let s = v(outp)-v(outn)+v(vth)
let half = 0.5*v(vdd)[1]
meas tran idd_off avg i(vdet) from=10n to=19n
meas tran idd_on avg i(vdet) from=150n to=170n
meas tran zero find s at=250n
meas tran zero_end find s at=840n
meas tran vth_pin find v(vth) at=250n
meas tran cm find v(outp) at=250n
let idd_off_na = -1e9*idd_off
let idd_on_ua = -1e6*idd_on
let zero_mv = 1000*zero
let hold_drift_mv = 1000*(zero_end-zero)
let vth_mv = 1000*vth_pin
let outp_cm_v = cm

* STROBES
* cmp is read 9 ns after each strobe, as the sequencer reads it.
let strobes_high = 0
let strobe = 0
while strobe < 12
  let t_read = 359n + strobe*30n
  meas tran reading find v(cmp) at=$&t_read
  if reading > half
    let strobes_high = strobes_high + 1
  end
  let strobe = strobe + 1
end
print idd_off_na idd_on_ua zero_mv hold_drift_mv vth_mv outp_cm_v strobes_high
.endc
.end
