dablna VB2 servo loop gain in receive mode
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/receive_mode.inc
.option num_threads=1

* CORE WITH THE LOOP PROBE
* lna_core as drawn, with the loop broken between the servo's output stage and the VB2 net, which
* carries the decoupling, the stack replica and M2's gate feed
.subckt lna_core g1 s1 d1 x d2 out bias bias_b lna lna_b det det_b idet vdd vss
xstack g1 s1 d1 x d2 vb1 vb2 vdd vss lna_stack
xbuffer d2 out vb4 vdd vss lna_buffer
xbias bias bias_b lna lna_b det det_b vb1 vb2 servo vb4 idet vdd vss lna_bias
vprobe vb2 servo dc 0 ac 1
iprobe 0 vb2 dc 0 ac 0
xw1 d2 vss cparasitic c=8f
xw2 vb1 vss cparasitic c=5f
xw3 vb2 vss cparasitic c=5f
xw4 vb4 vss cparasitic c=5f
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
* voltage injection, then current injection into the load side; Tian et al., Striving for
* small-signal stability, IEEE Circuits and Devices Magazine, 2001
ac dec 20 1e3 1e10
alter v.xdut.xcore.vprobe acmag = 0
alter i.xdut.xcore.iprobe acmag = 1
ac dec 20 1e3 1e10
let tv = -ac1.v(xdut.xcore.servo) / ac1.v(xdut.xcore.vb2)
let ti = ac2.i(v.xdut.xcore.vprobe) / (1 - ac2.i(v.xdut.xcore.vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
wrdata servo.dat loop_db loop_deg

meas ac unity_gain_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + loop_phase_deg
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
