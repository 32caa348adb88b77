dablna core S-parameters: drawn core with its input network, inductors and pads
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/lna_input.spice
.include $ROOT/cells/ind_q10.spice
.include $ROOT/cells/rf_pad.spice
.option num_threads=1

vdd vdd 0 {vdd}

* RECEIVE PATH
* as in dablna_analog, with the enables of receive mode taken from the rails
xpad_in p1 vdd 0 rf_pad
xpad_out p2 vdd 0 rf_pad
xinput p1 g1 0 lna_input
xls s1 0 ind_q10 l=0.16n
xl3 d1 x ind_q10 l=2.3n
xl5 d2 vdd ind_q10 l=1.25n
xrd2 d2 vdd 0 rppd w=1u l=4.4u b=0
xcore g1 s1 d1 x d2 p2 vdd 0 vdd 0 0 vdd idet vdd 0 lna_core
xlout p2 0 ind_q10 l=1.8n

* WIRE LOADS
* inductor leads and pad routing outside the core, 10 fF each
xw_rfin p1 0 cparasitic c=10f
xw_rfout p2 0 cparasitic c=10f
xw_g1 g1 0 cparasitic c=10f
xw_s1 s1 0 cparasitic c=10f
xw_d1 d1 0 cparasitic c=10f
xw_x x 0 cparasitic c=10f
xw_d2 d2 0 cparasitic c=10f

* DETECTOR INPUT
* the disabled detector's current input, as a 10 k rppd to ground
xrdet idet 0 0 rppd w=0.5u l=19u b=0

* PORTS
vs1 n1 0 dc 0 ac 1
rs1 n1 p1 50
vs2 n2 0 dc 0 ac 0
rs2 n2 p2 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let vds1 = v(d1) - v(s1)
let vx = v(x)
echo "op_node_x_v = $&vx"
echo "op_m1_vds_v = $&vds1"

ac lin 300 0.1e9 30e9
wrdata sp_fwd.dat v(p1) v(p2)
alter vs1 acmag = 0
alter vs2 acmag = 1
ac lin 300 0.1e9 30e9
wrdata sp_rev.dat v(p1) v(p2)
.endc
.end
