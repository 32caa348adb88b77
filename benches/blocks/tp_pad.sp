tp_pad: source impedance of node T at every attenuator code, 8 GHz
.option num_threads=1

* SUPPLY AND CODE LEVELS
vdd vdd 0 {vdd}
vc0 c0 0 dc 0
vc0b c0b 0 dc {vdd}
vc1 c1 0 dc 0
vc1b c1b 0 dc {vdd}
vc2 c2 0 dc 0
vc2b c2b 0 dc {vdd}
vc3 c3 0 dc 0
vc3b c3b 0 dc {vdd}
vc4 c4 0 dc 0
vc4b c4b 0 dc {vdd}

* NODE T ALONE
* The tone source is its 50 ohm at TONE. A 50 ohm port looks back into test_pad.
rtone_t tone_t 0 50
xpad_t tone_t vdd 0 rf_pad
xatt_t tone_t atn_t c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b 0 attenuator
xtpad_t atn_t node_t 0 test_pad
xw_tone_t tone_t 0 cparasitic c=10f
xw_atn_t atn_t 0 cparasitic c=5f
xw_t node_t 0 cparasitic c=5f
vport_t sport_t 0 dc 0 ac 1
rport_t sport_t node_t 50

* NODE T BEHIND THE ON SWITCH
* S_T on, S_B off with RFOUT loaded as in the bypass search. The port at RFIN stands for the
* LNA, so the RFIN pad is left out, being part of the LNA's own match.
rtone_s tone_s 0 50
xpad_s tone_s vdd 0 rf_pad
xatt_s tone_s atn_s c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b 0 attenuator
xtpad_s atn_s node_s 0 test_pad
xst node_s rfin vdd 0 0 rf_switch
xsb node_s rfout 0 vdd 0 rf_switch
xpad_out rfout vdd 0 rf_pad
xterm rfout vdd 0 0 rf_term
rdet rfout 0 1.1k
cdet rfout 0 13f
cbuf rfout 0 30f
xw_tone_s tone_s 0 cparasitic c=10f
xw_atn_s atn_s 0 cparasitic c=5f
xw_s node_s 0 cparasitic c=5f
xw_rfout rfout 0 cparasitic c=10f
vport_s sport_s 0 dc 0 ac 1
rport_s sport_s rfin 50

.control
op
let vhi = v(vdd)
set vhi = "$&vhi"
set rlt = 1e9
set rls = 1e9

* CODE SWEEP
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b4 = floor($code/16)
  let l0 = b0*$vhi
  let l0b = (1-b0)*$vhi
  let l1 = b1*$vhi
  let l1b = (1-b1)*$vhi
  let l2 = b2*$vhi
  let l2b = (1-b2)*$vhi
  let l3 = b3*$vhi
  let l3b = (1-b3)*$vhi
  let l4 = b4*$vhi
  let l4b = (1-b4)*$vhi
  alter vc0 dc = $&l0
  alter vc0b dc = $&l0b
  alter vc1 dc = $&l1
  alter vc1b dc = $&l1b
  alter vc2 dc = $&l2
  alter vc2b dc = $&l2b
  alter vc3 dc = $&l3
  alter vc3b dc = $&l3b
  alter vc4 dc = $&l4
  alter vc4b dc = $&l4b
  ac lin 1 8e9 8e9
  let zt = 50*v(node_t)/(1 - v(node_t))
  let zs = 50*v(rfin)/(1 - v(rfin))
  let rlt_c = -db((zt - 50)/(zt + 50))
  let rls_c = -db((zs - 50)/(zs + 50))
  if $code = 0
    let rt = real(zt)
    let xt = imag(zt)
    let rs = real(zs)
    let xs = imag(zs)
    echo "r_t_ohm = $&rt"
    echo "x_t_ohm = $&xt"
    echo "r_src_ohm = $&rs"
    echo "x_src_ohm = $&xs"
  end
  let m = 0.5*($rlt + rlt_c - abs(rlt_c - $rlt))
  set rlt = "$&m"
  let m = 0.5*($rls + rls_c - abs(rls_c - $rls))
  set rls = "$&m"
end

* FIGURES
* rl_src is the return loss that the LNA and rf_term see behind the on switch, rl_t that of
* node T itself against 50 ohm, which is low by design (test_pad leaves room for the switch).
echo "rl_min_db = $rls"
echo "rl_t_min_db = $rlt"
.endc
.end
