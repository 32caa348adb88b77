M1 candidates: Y-parameters at 8 GHz, 4 mA and VDS = 0.6 V
.option num_threads=1

* gate and drain driven in turn; AC 1 V at one port, the other at AC ground
vg80 g80 0 dc 0.6 ac 1
vd80 d80 0 dc 0.6 ac 0
x80 d80 g80 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 m=16 rfmode=1
vg120 g120 0 dc 0.6 ac 1
vd120 d120 0 dc 0.6 ac 0
x120 d120 g120 0 0 sg13_lv_nmos w=7.5u l=0.13u ng=2 m=16 rfmode=1
vg160 g160 0 dc 0.6 ac 1
vd160 d160 0 dc 0.6 ac 0
x160 d160 g160 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=16 rfmode=1

.control
foreach n 80 120 160
  dc vg$n 0.4 0.9 1m
  let id = -i(vd$n)
  meas dc vq when id=4m
  set vgs = "$&vq"
  alter vg$n dc = $vgs
  ac lin 3 7.99e9 8.01e9
  let cgg = imag(-i(vg$n)[1])/(2*pi*8e9)*1e15
  let gm = real(-i(vd$n)[1])*1e3
  let ft = 8*abs(i(vd$n)[1]/i(vg$n)[1])
  set cgg = "$&cgg"
  set gm = "$&gm"
  set ft = "$&ft"
  alter vg$n ac = 0
  alter vd$n ac = 1
  ac lin 3 7.99e9 8.01e9
  let cgd = imag(i(vg$n)[1])/(2*pi*8e9)*1e15
  alter vg$n ac = 1
  alter vd$n ac = 0
  echo "vgs_v_w$n = $vgs"
  echo "cgg_ff_w$n = $cgg"
  echo "cgd_ff_w$n = $&cgd"
  echo "gm_ms_w$n = $gm"
  echo "ft_ghz_w$n = $ft"
end
.endc
.end
