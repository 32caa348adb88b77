det_track: held level under a steady tone over ten strobes, and the 1 dB step after them
.option num_threads=1 rshunt=1e12
.include $ROOT/benches/blocks/det_parts.sp
.param ib=0 threshold=22m az_len=100n level=-35 tol=1e-4
.csparam tol=tol

* SEQUENCE
* Bias from lna_bias and auto-zero as in the self-test, then a tone of
* level dBm at RFOUT from 250 ns. Ten strobes at the search pace read the
* steady level, and the tone steps 1 dB down 10 ns after the tenth.
vsup vdd 0 {vdd}
vdet vdd_det vdd 0
vlogic_en en_in 0 pwl(0 0 20n 0 20.1n {vdd})
vlogic_az az_in 0 pwl(0 0 20n 0 20.1n {vdd} {20n+az_len} {vdd} {20.1n+az_len} 0)
vlogic_clk clk_in 0 pulse(0 {vdd} 280n 100p 100p 9.9n 30n 13)
xdrv_en en_in en en_b vdd 0 det_driver
xdrv_az az_in az az_b vdd 0 det_driver
xdrv_clk clk_in clk clk_b vdd 0 det_driver
xsource en en_b idet vdd 0 det_source ib={ib}
videt idet ibias 0
vth_src vth_ext 0 {threshold}
rth vth_ext vth 1k
vlevel amplitude 0 pwl(0 0 250n 0 250.01n 1 560n 1 560.01n {pow(10,-0.05)})
brf drive 0 v=v(amplitude)*2.016*sqrt(0.1)*pow(10,{level}/20)*sin(2*pi*8g*time)
xrf drive rf 0 det_rfout
xdet rf vth az az_b en en_b ibias outp outn vdd_det 0 detector
xcmp outp outn clk cmp vdd 0 comparator
xcmp_load cmp 0 cap_cmim w=3u l=3u

.control
save v(outp) v(outn) v(vth) v(rf) v(cmp) v(clk) i(videt)
+ v(xdet.gate_sq) v(xdet.gate_rep) v(xdet.pre_sq) v(xdet.pre_rep) v(xdet.mid_pre_sq) v(xdet.mid_pre_rep)
+ v(xdet.sig) v(xdet.rep) v(xdet.sig_buf) v(xdet.rep_buf) v(xdet.pos) v(xdet.neg)
* tol sets reltol, so the held level can be compared at the self-test deck's tolerance
option reltol=$&tol
tran 10p 660n 0 10p
let s = v(outp)-v(outn)+v(vth)
meas tran idet_a find i(videt) at=240n
meas tran rf_pp pp v(rf) from=500n to=540n
let idet_ua = 1e6*idet_a
let rf_dbm = 10*log10((rf_pp/2)^2/(2*50)/1m)

* LEVEL AT EACH STROBE
* s is averaged over the 5 ns before each strobe, as the self-test measurement does.
let first = 0
let tenth = 0
let lowest = 1
let highest = -1
let strobe = 0
while strobe < 10
  let t_from = 275n + strobe*30n
  let t_to = 280n + strobe*30n
  meas tran reading avg s from=$&t_from to=$&t_to
  if strobe = 0
    let first = reading
  end
  let tenth = reading
  let lowest = min(lowest, reading)
  let highest = max(highest, reading)
  let strobe = strobe + 1
end
meas tran after avg s from=575n to=580n
meas tran after_late avg s from=635n to=640n
let s_first_mv = 1000*first
let drift_db = 10*log10(tenth/first)
let spread_db = 10*log10(highest/lowest)
let step_db = 10*log10(tenth/after)
let step_late_db = 10*log10(tenth/after_late)
let tol_used = tol
print tol_used idet_ua rf_dbm s_first_mv drift_db spread_db step_db step_late_db
.endc
.end
