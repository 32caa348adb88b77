tp_switch: rf_switch isolation, on resistance, off capacitance and loss in its own terminations
.option num_threads=1

* rsrc is the output resistance of test_pad at tt (tp_pad r_t_ohm), so that rsrc and the
* switch make the 50 ohm source the self-test relies on. Loss is taken against that ideal
* 50 ohm source driving the same termination directly.
.param rsrc=24.5

vdd vdd 0 {vdd}

* ISOLATION, OFF BETWEEN 50 OHM AND 25 OHM
viso siso 0 dc 0 ac 1
riso_in siso iso_a 50
xiso iso_a iso_b 0 vdd 0 rf_switch
riso_out iso_b 0 25

* ON RESISTANCE AND OFF CAPACITANCE
* each side driven by its own source with the other side shorted, giving Y11, Y21 and Y22
vya ya 0 dc 0 ac 1
vyb1 yb1 0 dc 0
xya ya yb1 vdd 0 0 rf_switch
vxb xb 0 dc 0 ac 1
vxa1 xa1 0 dc 0
xxb xa1 xb 0 vdd 0 rf_switch
voa oa 0 dc 0 ac 1
vob1 ob1 0 dc 0
xoa oa ob1 0 vdd 0 rf_switch
vobx obx 0 dc 0 ac 1
voax oax 0 dc 0
xob oax obx 0 vdd 0 rf_switch

* S_B IN ITS OWN TERMINATION
* RFOUT with its pad, rf_term on, and estimates for the detector (1.1 kohm and 13 fF, det_cap), the off buffer
* (30 fF) and the wire (10 fF)
vsb ssb 0 dc 0 ac 1
rsb ssb tsb {rsrc}
xsb_twin tsb nc_sb 0 vdd 0 rf_switch
xsb tsb osb vdd 0 0 rf_switch
xpad_sb osb vdd 0 rf_pad
xterm_sb osb vdd 0 0 rf_term
rdet_sb osb 0 1.1k
cdet_sb osb 0 13f
cbuf_sb osb 0 30f
xw_sb osb 0 cparasitic c=10f
rnc_sb nc_sb 0 50

vsbr ssbr 0 dc 0 ac 1
rsbr ssbr osbr 50
xpad_sbr osbr vdd 0 rf_pad
xterm_sbr osbr vdd 0 0 rf_term
rdet_sbr osbr 0 1.1k
cdet_sbr osbr 0 13f
cbuf_sbr osbr 0 30f
xw_sbr osbr 0 cparasitic c=10f

* S_T IN ITS OWN TERMINATION
* The LNA input, pad included, is taken as S11 = -9 dB at four phases (0, 90, 180 and 270
* degrees): 105 ohm, 38.8 ohm with 0.627 nH, 23.8 ohm, 38.8 ohm with 0.631 pF.
vst1 sst1 0 dc 0 ac 1
rst1 sst1 tst1 {rsrc}
xst1_twin tst1 nc1 0 vdd 0 rf_switch
xst1 tst1 ost1 vdd 0 0 rf_switch
rl1 ost1 0 105
rnc1 nc1 0 50
vst1r sst1r 0 dc 0 ac 1
rst1r sst1r ost1r 50
rl1r ost1r 0 105

vst2 sst2 0 dc 0 ac 1
rst2 sst2 tst2 {rsrc}
xst2_twin tst2 nc2 0 vdd 0 rf_switch
xst2 tst2 ost2 vdd 0 0 rf_switch
rl2 ost2 m2 38.8
ll2 m2 0 0.627n
rnc2 nc2 0 50
vst2r sst2r 0 dc 0 ac 1
rst2r sst2r ost2r 50
rl2r ost2r m2r 38.8
ll2r m2r 0 0.627n

vst3 sst3 0 dc 0 ac 1
rst3 sst3 tst3 {rsrc}
xst3_twin tst3 nc3 0 vdd 0 rf_switch
xst3 tst3 ost3 vdd 0 0 rf_switch
rl3 ost3 0 23.8
rnc3 nc3 0 50
vst3r sst3r 0 dc 0 ac 1
rst3r sst3r ost3r 50
rl3r ost3r 0 23.8

vst4 sst4 0 dc 0 ac 1
rst4 sst4 tst4 {rsrc}
xst4_twin tst4 nc4 0 vdd 0 rf_switch
xst4 tst4 ost4 vdd 0 0 rf_switch
rl4 ost4 m4 38.8
cl4 m4 0 0.631p
rnc4 nc4 0 50
vst4r sst4r 0 dc 0 ac 1
rst4r sst4r ost4r 50
rl4r ost4r m4r 38.8
cl4r m4r 0 0.631p

.control
ac lin 1 8e9 8e9
let w = 2*pi*8e9

* the off switch sees 50 ohm at a and 25 ohm at b
let iso = -db(2*v(iso_b)*sqrt(50/25))
echo "iso_db = $&iso"

let y11 = -i(vya)
let y21 = -i(vyb1)
let y22 = -i(vxb)
let ron = real(-1/y21)
let ca = imag(y11 + y21)/w*1e15
let cb = imag(y22 + y21)/w*1e15
let coffa = imag(-i(voa))/w*1e15
let coffb = imag(-i(vobx))/w*1e15
echo "ron_ohm = $&ron"
echo "c_on_a_ff = $&ca"
echo "c_on_b_ff = $&cb"
echo "c_off_a_ff = $&coffa"
echo "c_off_b_ff = $&coffb"

* LOSS AGAINST THE IDEAL 50 OHM SOURCE
let lsb = db(v(osbr)/v(osb))
let lst1 = db(v(ost1r)/v(ost1))
let lst2 = db(v(ost2r)/v(ost2))
let lst3 = db(v(ost3r)/v(ost3))
let lst4 = db(v(ost4r)/v(ost4))
echo "loss_sb_db = $&lsb"
echo "loss_st_0_db = $&lst1"
echo "loss_st_90_db = $&lst2"
echo "loss_st_180_db = $&lst3"
echo "loss_st_270_db = $&lst4"
let d1 = abs(lst1 - lsb)
let d2 = abs(lst2 - lsb)
let d3 = abs(lst3 - lsb)
let d4 = abs(lst4 - lsb)
let d12 = 0.5*(d1 + d2 + abs(d1 - d2))
let d34 = 0.5*(d3 + d4 + abs(d3 - d4))
let dmax = 0.5*(d12 + d34 + abs(d12 - d34))
echo "loss_diff_max_db = $&dmax"
.endc
.end
