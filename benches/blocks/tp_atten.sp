tp_atten: attenuator codes at 8 GHz, bare and in the self-test path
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

* BARE ATTENUATOR BETWEEN 50 OHM PORTS
vbare sbare 0 dc 0 ac 1
rbare_in sbare bin 50
xbare bin bout c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b 0 attenuator
rbare_out bout 0 50

* SELF-TEST PATH, BYPASS SEARCH
* Tone source of 50 ohm into the TONE pad, S_T off, S_B on into RFOUT with rf_term on.
vtone stone 0 dc 0 ac 1
rtone stone tone 50
xpad_tone tone vdd 0 rf_pad
xatt tone atn c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b 0 attenuator
xtpad atn node_t 0 test_pad
xst node_t rfin 0 vdd 0 rf_switch
xsb node_t rfout vdd 0 0 rf_switch
xterm rfout vdd 0 0 rf_term
xpad_in rfin vdd 0 rf_pad
xpad_out rfout vdd 0 rf_pad

* estimates until the neighbours are final: LNA input as 50 ohm, detector input 1.1 kohm and 13 fF,
* off buffer output 30 fF, wire loads as in dablna_analog
rlna rfin 0 50
rdet rfout 0 1.1k
cdet rfout 0 13f
cbuf rfout 0 30f
xw_tone tone 0 cparasitic c=10f
xw_atn atn 0 cparasitic c=5f
xw_t node_t 0 cparasitic c=5f
xw_rfin rfin 0 cparasitic c=10f
xw_rfout rfout 0 cparasitic c=10f

.control
op
let vhi = v(vdd)
set vhi = "$&vhi"
set emax = -1e9
set emin = 1e9
set ebmax = -1e9
set ebmin = 1e9
set g0 = 0
set gb0 = 0

* CODE SWEEP
* Codes run 0 to 31 so that code 0 sets the reference before any error is taken.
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
  let gb = db(2*v(bout))
  let g = db(2*v(rfout))
  echo "s21_c$code = $&gb"
  if $code = 0
    set g0 = "$&g"
    set gb0 = "$&gb"
    let loss = -gb
    let level = 10*log10((0.2*mag(v(rfout)))^2/100/1e-3)
    echo "loss_c0_db = $&loss"
    echo "rfout_c0_dbm = $&level"
  end
  let e = ($g0 - g) - $code
  let eb = ($gb0 - gb) - $code
  let m = 0.5*($emax + e + abs(e - $emax))
  set emax = "$&m"
  let m = 0.5*($emin + e - abs(e - $emin))
  set emin = "$&m"
  let m = 0.5*($ebmax + eb + abs(eb - $ebmax))
  set ebmax = "$&m"
  let m = 0.5*($ebmin + eb - abs(eb - $ebmin))
  set ebmin = "$&m"
end

* FIGURES
* Errors are taken in the path, against code 0. step_err is the worst code against its
* nominal step, diff_err the worst difference of any two codes.
let step = 0.5*($emax - $emin + abs($emax + $emin))
let diff = $emax - $emin
let diffb = $ebmax - $ebmin
echo "step_err_max_db = $&step"
echo "diff_err_max_db = $&diff"
echo "diff_err_bare_db = $&diffb"
.endc
.end
