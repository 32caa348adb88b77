dablna off-state leakage of one sg13_lv NMOS and one PMOS, 1 um wide, against channel length
.option num_threads=1

* each device with its gate at its source and the whole supply across it, as an off switch or
* sink in power-down; the current is drain to source, in nA for 1 um of width
vdn dn 0 {vdd}
xn dn 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vsp sp 0 {vdd}
xp 0 sp sp sp sg13_lv_pmos w=1u l=0.13u ng=1

.control
foreach len 0.13u 0.2u 0.4u 1u 2u
  alter @n.xn.nsg13_lv_nmos[l] = $len
  alter @n.xp.nsg13_lv_pmos[l] = $len
  op
  let n_na = -i(vdn) * 1e9
  let p_na = -i(vsp) * 1e9
  echo "l $len nmos_na_per_um = $&n_na pmos_na_per_um = $&p_na"
end
.endc
.end
