det_cross: RF level at RFOUT at which the comparator output flips, for the threshold set at vth
.option num_threads=1 reltol=1e-4 rshunt=1e12
.include $ROOT/benches/blocks/det_parts.sp
.param ib=0 threshold=22m az_len=100n
.param period=30n tone_at=250n

* SEQUENCE
* Bias and auto-zero as in the self-test, then an 8 GHz tone that steps up
* every period with one strobe 20 ns into each step. The first pass steps
* 1 dB from -40 dBm, the second 0.1 dB across the bracket that the first
* found.
vsup vdd 0 {vdd}
vdet vdd_det vdd 0
vlogic_en en_in 0 pwl(0 0 20n 0 20.1n {vdd})
vlogic_az az_in 0 pwl(0 0 20n 0 20.1n {vdd} {20n+az_len} {vdd} {20.1n+az_len} 0)
vlogic_clk clk_in 0 pulse(0 {vdd} {tone_at+20n} 100p 100p 9.9n {period})
xdrv_en en_in en en_b vdd 0 det_driver
xdrv_az az_in az az_b vdd 0 det_driver
xdrv_clk clk_in clk clk_b vdd 0 det_driver
xsource en en_b ibias vdd 0 det_source ib={ib}
vth_src vth_ext 0 {threshold}
rth vth_ext vth 1k

* TONE
* The open-circuit amplitude is set from the level wanted at RFOUT with the
* nominal divider of the 50 ohm source into 50 ohm and 100 fF; the level is
* then read back from RFOUT itself.
vstart start 0 dc -40
vstep step 0 dc 1
brf drive 0 v=(time>{tone_at})*2.016*sqrt(0.1)*pow(10,(v(start)+v(step)*floor((time-{tone_at})/{period}))/20)*sin(2*pi*8g*time)
xrf drive rf 0 det_rfout
xdet rf vth az az_b en en_b ibias outp outn vdd_det 0 detector
xcmp outp outn clk cmp vdd 0 comparator
xcmp_load cmp 0 cap_cmim w=3u l=3u

.control
* Numbers that outlive a run are kept in the const plot.
setplot const
let pass = 0
let steps = 16
let first_dbm = -40
let step_db = 1
while pass < 2
  let t_end = 250n + steps*30n
  tran 10p $&t_end 0 10p
  let half = 0.5*v(vdd)[1]
  let s = v(outp)-v(outn)+v(vth)
  meas tran t_flip when v(cmp)=$&half rise=1 from=270n
  meas tran rf_pp pp v(rf) from=250.5n to=289.5n
  meas tran drive_pp pp v(drive) from=250.5n to=289.5n
  meas tran vth_pin find v(vth) at=240n
  let k = floor((t_flip-250n)/30n)
  let t_read = 250n + k*30n + 19.8n
  meas tran s_flip find s at=$&t_read
  set k = $&k
  set rf_pp = $&rf_pp
  set drive_pp = $&drive_pp
  set s_flip = $&s_flip
  set vth_pin = $&vth_pin
  destroy all
  setplot const
  let flip_set = first_dbm + $k*step_db
  if pass = 0
    let first_dbm = flip_set - 1
    let step_db = 0.1
    alter vstart dc=$&first_dbm
    alter vstep dc=0.1
    let steps = 11
  end
  let pass = pass + 1
end

* The set level assumed the nominal divider; the divider read from RFOUT
* corrects it. The level is that of the first step read above threshold.
let divider = $rf_pp/$drive_pp
let cross_dbm = flip_set + 20*log10(divider*2.016)
let s_cross_mv = 1000*$s_flip
let vth_mv = 1000*$vth_pin
print cross_dbm s_cross_mv vth_mv divider
.endc
.end
