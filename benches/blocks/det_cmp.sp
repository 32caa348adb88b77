det_cmp: comparator offset and decision time at the detector's output level
.option num_threads=1 reltol=1e-4
.include $ROOT/benches/blocks/det_parts.sp

* Each trial samples the references during az, applies the input after az
* and strobes, as one self-test trial does. The offset is found by bisection
* over trials and read from the input difference just before the strobe.
vsup vdd 0 {vdd}
vlogic_clk clk_in 0 pwl(0 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0)
vlogic_az az_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
xdrv_clk clk_in clk clk_b vdd 0 det_driver
xdrv_az az_in az az_b vdd 0 det_driver

* DIFFERENTIAL INPUT
* first before the strobe at 60 ns, second before the strobe at 80 ns
vfirst first 0 dc 0
vsecond second 0 dc 0
vafter after 0 pwl(0 0 45n 0 50n 1 74n 1 76n 0)
vlater later 0 pwl(0 0 74n 0 76n 1)
bdiff diff 0 v=v(after)*v(first)+v(later)*v(second)

* SOURCE
* Each input is driven as the detector drives it: a 5 kohm follower behind a
* 600 fF hold capacitor, set to its reference during az.
bdrive_p drive_p 0 v=0.4+v(diff)/2
bdrive_n drive_n 0 v=0.4-v(diff)/2
rsource_p drive_p buf_p 5k
rsource_n drive_n buf_n 5k
cbuf_p buf_p 0 15f
cbuf_n buf_n 0 15f
xstore_p buf_p inp cap_cmim w=20u l=20u
xstore_n buf_n inn cap_cmim w=20u l=20u
* Both references come from a copy of the detector's refp shifter, so the
* inputs sit where the detector holds them at this corner.
iref vdd refp 6u
xshift 0 0 refp refp sg13_lv_pmos w=20u l=1u ng=4
xzero_p inp az refp 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xzero_n inn az refp 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

xcmp inp inn clk out vdd 0 comparator
xload out 0 cap_cmim w=3u l=3u

.control
* OFFSET
* Numbers that outlive a run are kept in the const plot.
setplot const
let low = -20m
let high = 20m
let trial = 0
while trial < 12
  let mid = (low+high)/2
  alter vfirst dc=$&mid
  tran 20p 72n 0 50p
  let decided = v(out)[length(v(out))-1]
  set decided = $&decided
  destroy all
  setplot const
  if $decided > 0.6
    let high = mid
  else
    let low = mid
  end
  let trial = trial+1
end
let mid = (low+high)/2
alter vfirst dc=$&mid
tran 20p 72n 0 50p
let dd = v(inp)-v(inn)
meas tran offset_v find dd at=59.8n
set offset_v = $&offset_v
destroy all
setplot const
let offset_v = $offset_v

* DECISION TIME
* 1 mV either side of the offset at the input pins, one strobe of each sign
* so that out toggles on the second.
let step_drive = 1.05m/0.8
let rise_low = mid-step_drive
let rise_high = mid+step_drive
alter vfirst dc=$&rise_low
alter vsecond dc=$&rise_high
tran 10p 92n 0 20p
let dd = v(inp)-v(inn)
let half = 0.5*v(vdd)[1]
meas tran input_high find dd at=79.8n
meas tran clk_up when v(clk)=$&half rise=2
meas tran out_up when v(out)=$&half rise=1 from=$&clk_up
let t_rise = out_up-clk_up
set input_high = $&input_high
set t_rise = $&t_rise
destroy all
setplot const
alter vfirst dc=$&rise_high
alter vsecond dc=$&rise_low
tran 10p 92n 0 20p
let dd = v(inp)-v(inn)
let half = 0.5*v(vdd)[1]
meas tran input_low find dd at=79.8n
meas tran clk_up when v(clk)=$&half rise=2
meas tran out_down when v(out)=$&half fall=1 from=$&clk_up
let t_fall = out_down-clk_up
set input_low = $&input_low
set t_fall = $&t_fall
destroy all
setplot const
let offset_mv = 1000*offset_v
let input_high = $input_high
let input_low = $input_low
let t_rise = $t_rise
let t_fall = $t_fall
let input_mv = 1000*min(input_high-offset_v, offset_v-input_low)
let hold_ratio = (input_high-input_low)/(2*step_drive)
let decision_ns = 1e9*max(t_rise, t_fall)
print offset_mv hold_ratio input_mv decision_ns
.endc
.end
