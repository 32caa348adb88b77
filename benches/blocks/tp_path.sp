tp_path: self-test path gain at 8 GHz in ac against the receive S21, the same code in both searches
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.option num_threads=1
.param c0=0 c1=0 c2=1 c3=0 c4=1

* Three copies of the IP with the sequencer's levels held: the LNA search (LNA and S_T on), the
* bypass search (S_B on) and receive mode with 50 ohm ports. In both searches rf_term and the
* detector are on, RFIN and RFOUT are open and TONE sees 50 ohm. az is high so that the held
* detector nodes have an operating point; it changes only what lies behind the preamp.
vdd vdd 0 {vdd}
xlna rfin_l rfout_l tone_l vth_l vdd vdd vdd 0 vdd vdd vdd 0 cl0 cl1 cl2 cl3 cl4 cmp_l vdd 0 dablna_analog
xbyp rfin_b rfout_b tone_b vth_b vdd 0 0 vdd vdd vdd vdd 0 cl0 cl1 cl2 cl3 cl4 cmp_b vdd 0 dablna_analog
xrec p1 p2 tone_r vth_r vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd cmp_r vdd 0 dablna_analog

* CODE
vc0 cl0 0 {c0*vdd}
vc1 cl1 0 {c1*vdd}
vc2 cl2 0 {c2*vdd}
vc3 cl3 0 {c3*vdd}
vc4 cl4 0 {c4*vdd}

* PORTS
vtone_l stl 0 dc 0 ac 1
rtone_l stl tone_l 50
vtone_b stb 0 dc 0 ac 1
rtone_b stb tone_b 50
rtone_r tone_r 0 50
vs1 n1 0 dc 0 ac 1
rs1 n1 p1 50
rs2 p2 0 50
rvth_l vth_l 0 1k
rvth_b vth_b 0 1k
rvth_r vth_r 0 1k
ccmp_l cmp_l 0 2f
ccmp_b cmp_b 0 2f
ccmp_r cmp_r 0 2f

.control
op
ac lin 3 7.9e9 8.1e9
let s21_db = db(2*v(p2)[1])
let path_db = db(v(rfout_l)[1]) - db(v(rfout_b)[1])
let path_error_db = path_db - s21_db
let node_t_step_db = db(v(xlna.node_t)[1]) - db(v(xbyp.node_t)[1])
print s21_db path_db path_error_db node_t_step_db
.endc
.end
