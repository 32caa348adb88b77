Sequencer under d_cosim with a stand-in for the analog path

.option num_threads=1
.include $ROOT/benches/selftest_seq.inc

* STAND-IN CROSSINGS AND LIMITS
.param cross_lna=21 cross_bypass=8
.param period=10n edge=100p

* CLOCK AND CONTROLS
vdig vdig 0 {vddd}
vclk clk 0 pulse(0 {vddd} {period/2} {edge} {edge} {period/2-edge} {period})
vrst rst_n 0 pwl(0 0 32n 0 {32n+edge} {vddd})
ven en 0 0
vtest test 0 pwl(0 0 62n 0 {62n+edge} {vddd})

* LIM_LO 11 AND LIM_HI 13
* Neither limit reads the same with its bits reversed, so a wrong bit order
* at the wrapper fails the run.
vlo0 lim_lo0 0 {vddd}
vlo1 lim_lo1 0 {vddd}
vlo2 lim_lo2 0 0
vlo3 lim_lo3 0 {vddd}
vlo4 lim_lo4 0 0
vhi0 lim_hi0 0 {vddd}
vhi1 lim_hi1 0 0
vhi2 lim_hi2 0 {vddd}
vhi3 lim_hi3 0 {vddd}
vhi4 lim_hi4 0 0

* ANALOG STAND-IN
* Level above the threshold in dB, falling 1 dB per code from the crossing
* code of the path that is switched in, and -0.5 dB with neither path on.
bcode codev 0 v=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4))/{vddd}
blevel level 0 v=-0.5+v(en_st)/{vddd}*({cross_lna}+1-v(codev))
+ +v(en_sb)/{vddd}*({cross_bypass}+1-v(codev))
bcmp cmp_src 0 v={vddd}/2*(1+tanh(20*v(level)))
rcmp cmp_src cmp 1k
ccmp cmp 0 1p

xseq clk rst_n en test cmp lim_lo0 lim_lo1 lim_lo2 lim_lo3 lim_lo4
+ lim_hi0 lim_hi1 lim_hi2 lim_hi3 lim_hi4
+ en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 gain0 gain1 gain2 gain3 gain4 done pass fail range
+ selftest_logic

.control
tran 20p 1u

let half = v(vdig)[0] / 2

* search results from the last trial of each search
meas tran t_lna when v(strobe)=$&half rise=5
meas tran t_bypass when v(strobe)=$&half rise=10
meas tran trial_lna find v(codev) at=$&t_lna
meas tran trial_bypass find v(codev) at=$&t_bypass
meas tran cmp_lna find v(cmp) when v(strobe)=$&half fall=5
meas tran cmp_bypass find v(cmp) when v(strobe)=$&half fall=10
meas tran done_at when v(done)=$&half rise=1
let code_lna = floor(trial_lna + 0.5) - 1 + (cmp_lna gt half)
let code_bypass = floor(trial_bypass + 0.5) - 1 + (cmp_bypass gt half)

* results at the end of the run
let last = length(time) - 1
let gain_v = v(gain0) + 2*v(gain1) + 4*v(gain2) + 8*v(gain3) + 16*v(gain4)
let gain = floor(gain_v[last] / (2 * half) + 0.5)
let done = v(done)[last] gt half
let pass = v(pass)[last] gt half
let fail = v(fail)[last] gt half
let range = v(range)[last] gt half
let done_ns = done_at * 1e9

echo "code_lna = $&code_lna"
echo "code_bypass = $&code_bypass"
echo "gain = $&gain"
echo "done = $&done"
echo "pass = $&pass"
echo "fail = $&fail"
echo "range = $&range"
echo "done_ns = $&done_ns"
.endc

.end
