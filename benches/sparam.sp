dablna S-parameters in receive mode
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/receive_mode.inc
.option num_threads=1

vdd vdd 0 {vdd}
xdut p1 p2 tone vth en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 cmp vdd 0 dablna_analog

* PORTS
* TONE sees the 50 ohm of the synthesiser
vs1 n1 0 dc 0 ac 1
rs1 n1 p1 50
vs2 n2 0 dc 0 ac 0
rs2 n2 p2 50
rtone tone 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let vds1 = v(xdut.d1) - v(xdut.s1)
let vds2 = v(xdut.d2) - v(xdut.x)
let sat1 = @n.xdut.xcore.xstack.xm1.nsg13_lv_nmos[vdss]
let sat2 = @n.xdut.xcore.xstack.xm2.nsg13_lv_nmos[vdss]
let margin1 = (vds1 - sat1) * 1000
let margin2 = (vds2 - sat2) * 1000
let id1 = @n.xdut.xcore.xstack.xm1.nsg13_lv_nmos[ids] * 1000
let vx = v(xdut.x)
let vb2_room = (v(vdd) - v(xdut.xcore.vb2)) * 1000
let mi1 = (@n.xdut.xcore.xbias.xmi1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmi1.nsg13_lv_pmos[vdss]) * 1000
let mi4 = (@n.xdut.xcore.xbias.xmi4.nsg13_lv_pmos[vds] - @n.xdut.xcore.xbias.xmi4.nsg13_lv_pmos[vdss]) * 1000
echo "op_node_x_v = $&vx"
echo "op_m1_vds_v = $&vds1"
echo "op_m1_margin_mv = $&margin1"
echo "op_m2_margin_mv = $&margin2"
echo "op_m1_id_ma = $&id1"
echo "op_vb2_room_mv = $&vb2_room"
echo "op_mi1_margin_mv = $&mi1"
echo "op_mi4_margin_mv = $&mi4"

ac lin 300 0.1e9 30e9
wrdata sp_fwd.dat v(p1) v(p2)
alter vs1 acmag = 0
alter vs2 acmag = 1
ac lin 300 0.1e9 30e9
wrdata sp_rev.dat v(p1) v(p2)
.endc
.end
