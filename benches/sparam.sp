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

* PROBES
* A copy of each device whose operating point is read, its terminals driven from the IP's nodes,
* because the extracted core names its devices finger by finger. The copies draw no mismatch of
* their own, and the ideal sources sense only.
xsh_m1 sh_d1 sh_g1 sh_s1 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1 mm_ok=0   ; one of M1's 60 fingers
esh_d1 sh_d1 0 xdut.d1 0 1
esh_g1 sh_g1 0 xdut.g1 0 1
esh_s1 sh_s1 0 xdut.s1 0 1
xsh_m2 sh_d2 sh_g2 sh_x 0 sg13_lv_nmos w=1.33u l=0.13u ng=1 rfmode=1 mm_ok=0 ; one of M2's 60 fingers
esh_d2 sh_d2 0 xdut.d2 0 1
esh_g2 sh_g2 0 xdut.xcore.xstack.g2 0 1
esh_x sh_x 0 xdut.x 0 1
* one finger of the VB1 current source and the output devices of the VB4 loop
xsh_i1 sh_i1 sh_vp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 mm_ok=0
esh_i1 sh_i1 0 xdut.xcore.xbias.i1 0 1
esh_vp sh_vp 0 xdut.xcore.xbias.vp 0 1
xsh_k4 sh_vb4 sh_pa4 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 mm_ok=0
xsh_n4 sh_vb4 sh_nb4 0 0 sg13_lv_nmos w=8u l=2u ng=2 mm_ok=0
esh_vb4 sh_vb4 0 xdut.xcore.vb4 0 1
esh_pa4 sh_pa4 0 xdut.xcore.xbias.pa4 0 1
esh_nb4 sh_nb4 0 xdut.xcore.xbias.nb4 0 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let vds1 = v(xdut.d1) - v(xdut.s1)
let vds2 = v(xdut.d2) - v(xdut.x)
let sat1 = @n.xsh_m1.nsg13_lv_nmos[vdss]
let sat2 = @n.xsh_m2.nsg13_lv_nmos[vdss]
let margin1 = (vds1 - sat1) * 1000
let margin2 = (vds2 - sat2) * 1000
let id1 = i(l.xdut.xls.l1) * 1000
let vx = v(xdut.x)
let vb2_room = (v(vdd) - v(xdut.xcore.vb2)) * 1000
let mi1 = (@n.xsh_i1.nsg13_lv_pmos[vds] - @n.xsh_i1.nsg13_lv_pmos[vdss]) * 1000
let loop4 = min((@n.xsh_n4.nsg13_lv_nmos[vds] - @n.xsh_n4.nsg13_lv_nmos[vdss]), (@n.xsh_k4.nsg13_lv_pmos[vds] - @n.xsh_k4.nsg13_lv_pmos[vdss])) * 1000
echo "op_node_x_v = $&vx"
echo "op_m1_vds_v = $&vds1"
echo "op_m1_margin_mv = $&margin1"
echo "op_m2_margin_mv = $&margin2"
echo "op_m1_id_ma = $&id1"
echo "op_vb2_room_mv = $&vb2_room"
echo "op_mi1_margin_mv = $&mi1"
echo "op_loop4_margin_mv = $&loop4"

ac lin 300 0.1e9 30e9
wrdata sp_fwd.dat v(p1) v(p2)
alter vs1 acmag = 0
alter vs2 acmag = 1
ac lin 300 0.1e9 30e9
wrdata sp_rev.dat v(p1) v(p2)
.endc
.end
