det_cap: load on RFOUT at 8 GHz with the detector off and on
.option num_threads=1 reltol=1e-4 rshunt=1e12
.include $ROOT/benches/blocks/det_parts.sp
.param state=0
vsup vdd 0 {vdd}
vlogic_en en_in 0 {state*vdd}
vlogic_az az_in 0 {state*vdd}
xdrv_en en_in en en_b vdd 0 det_driver
xdrv_az az_in az az_b vdd 0 det_driver
ibias vdd ibias {state*10u}
vth_src vth_ext 0 0.02
rth vth_ext vth 1k
vprobe rf 0 dc 0 ac 1
xdet rf vth az az_b en en_b ibias outp outn vdd 0 detector
xcmp outp outn 0 cmp vdd 0 comparator

* The on state is taken with az high, as in the hold state but for the
* resistance of the open ties, which sit behind the preamp and not on RFOUT.
.control
ac lin 1 8g 8g
let y = -i(vprobe)
let c_off_ff = 1e15*imag(y)/(2*pi*8e9)
let r_off_kohm = 1e-3/real(y)
print c_off_ff r_off_kohm
alterparam state=1
reset
ac lin 1 8g 8g
let y = -i(vprobe)
let c_on_ff = 1e15*imag(y)/(2*pi*8e9)
let r_on_kohm = 1e-3/real(y)
print c_on_ff r_on_kohm
.endc
.end
