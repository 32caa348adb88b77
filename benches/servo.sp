dablna loop gains of the VB2 servo, the VB1 diode loop and the VB4 bias loop in receive mode
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/receive_mode.inc
.option num_threads=1

* CORE WITH THE LOOP PROBES
* lna_core as drawn, with each loop broken where two cells meet: the servo's output stage from
* the VB2 net (decoupling, stack copy and M2's gate feed), the drain of the stack copy's M2R from
* the VB1 net (mirror, decoupling, M1R's gate and M1's gate feed), and the follower copy's drain
* from its sense resistor and the OTA input in lna_bias
.subckt lna_core g1 s1 d1 x d2 out bias bias_b lna lna_b det det_b idet vdd vss
xstack g1 s1 d1 x d2 vb1 vb2 d1r sense1s vdd vss lna_stack
xbuffer d2 out vb4 sense4s vdd vss lna_buffer
xbias bias bias_b lna lna_b det det_b vb1 vb2 servo d1r vb4 sense4 idet vdd vss lna_bias
vprobe vb2 servo dc 0 ac 0
iprobe 0 vb2 dc 0 ac 0
vprobe1 vb1 sense1s dc 0 ac 0
iprobe1 0 vb1 dc 0 ac 0
vprobe4 sense4 sense4s dc 0 ac 0
iprobe4 0 sense4 dc 0 ac 0
xw1 d2 vss cparasitic c=8f
xw2 vb1 vss cparasitic c=5f
xw3 vb2 vss cparasitic c=5f
xw4 vb4 vss cparasitic c=6f
xw5 d1r vss cparasitic c=2f
xw7 sense4 vss cparasitic c=6f
.ends lna_core

vdd vdd 0 {vdd}
xdut rfin rfout tone vth en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 cmp vdd 0 dablna_analog

* PORTS
rin rfin 0 50
rout rfout 0 50
rtone tone 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* LOOP GAIN BY DOUBLE INJECTION
* for each loop a voltage injection, then a current injection into the load side; Tian et al.,
* Striving for small-signal stability, IEEE Circuits and Devices Magazine, 2001. The unwrapped
* phase is brought back to within 180 degrees of zero at 1 kHz, because cph can start a turn away.

* VB2 SERVO
alter v.xdut.xcore.vprobe acmag = 1
ac dec 20 1e3 1e10
alter v.xdut.xcore.vprobe acmag = 0
alter i.xdut.xcore.iprobe acmag = 1
ac dec 20 1e3 1e10
alter i.xdut.xcore.iprobe acmag = 0
let tv = -ac1.v(xdut.xcore.servo) / ac1.v(xdut.xcore.vb2)
let ti = ac2.i(v.xdut.xcore.vprobe) / (1 - ac2.i(v.xdut.xcore.vprobe))
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain) * 180 / pi
let gain_deg = gain_deg - 360 * floor((gain_deg[0] + 180) / 360)
wrdata loop_servo.dat gain_db gain_deg
meas ac unity_gain_hz when gain_db=0 fall=1
meas ac loop_phase_deg find gain_deg when gain_db=0 fall=1
let phase_margin_deg = 180 + loop_phase_deg
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"

* VB1, THROUGH THE STACK COPY
alter v.xdut.xcore.vprobe1 acmag = 1
ac dec 20 1e3 1e10
alter v.xdut.xcore.vprobe1 acmag = 0
alter i.xdut.xcore.iprobe1 acmag = 1
ac dec 20 1e3 1e10
alter i.xdut.xcore.iprobe1 acmag = 0
let tv = -ac3.v(xdut.xcore.sense1s) / ac3.v(xdut.xcore.vb1)
let ti = ac4.i(v.xdut.xcore.vprobe1) / (1 - ac4.i(v.xdut.xcore.vprobe1))
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain) * 180 / pi
let gain_deg = gain_deg - 360 * floor((gain_deg[0] + 180) / 360)
wrdata loop_vb1.dat gain_db gain_deg
meas ac vb1_unity_gain_hz when gain_db=0 fall=1
meas ac vb1_loop_phase_deg find gain_deg when gain_db=0 fall=1
let vb1_phase_margin_deg = 180 + vb1_loop_phase_deg
let vb1_dc_gain_db = gain_db[0]
echo "vb1_dc_gain_db = $&vb1_dc_gain_db"
echo "vb1_phase_margin_deg = $&vb1_phase_margin_deg"

* VB4
alter v.xdut.xcore.vprobe4 acmag = 1
ac dec 20 1e3 1e10
alter v.xdut.xcore.vprobe4 acmag = 0
alter i.xdut.xcore.iprobe4 acmag = 1
ac dec 20 1e3 1e10
alter i.xdut.xcore.iprobe4 acmag = 0
let tv = -ac5.v(xdut.xcore.sense4s) / ac5.v(xdut.xcore.sense4)
let ti = ac6.i(v.xdut.xcore.vprobe4) / (1 - ac6.i(v.xdut.xcore.vprobe4))
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let gain_deg = cph(gain) * 180 / pi
let gain_deg = gain_deg - 360 * floor((gain_deg[0] + 180) / 360)
wrdata loop_vb4.dat gain_db gain_deg
meas ac vb4_unity_gain_hz when gain_db=0 fall=1
meas ac vb4_loop_phase_deg find gain_deg when gain_db=0 fall=1
let vb4_phase_margin_deg = 180 + vb4_loop_phase_deg
let vb4_dc_gain_db = gain_db[0]
echo "vb4_dc_gain_db = $&vb4_dc_gain_db"
echo "vb4_phase_margin_deg = $&vb4_phase_margin_deg"
.endc
.end
