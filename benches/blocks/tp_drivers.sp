tp_drivers: driver edges at their loads, switch gate settling and power-down leakage
.option num_threads=1
.option method=gear reltol=1e-4

* SUPPLIES
* The drivers have their own source so that their current, which includes the gate leakage
* of every switch they drive, is read apart from the pads (tp_rfpad has theirs).
vdrv vdd_drv 0 {vdd}
vpad vdd_pad 0 {vdd}

* LOGIC INPUTS
* Every enable rises at 1 ns and falls at 11 ns with 100 ps edges, as from the bridges, and
* every code bit does the opposite. The end state is power-down, with the sequencer's idle
* code of 31.
vin_bias en_bias 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
vin_lna en_lna 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
vin_st en_st 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
vin_sb en_sb 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
vin_term en_term 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
vin_det en_det 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
vin_az az 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
vin_strobe strobe 0 pulse(0 {vdd} 1n 100p 100p 10n 100n)
vin_c0 code0 0 pulse({vdd} 0 1n 100p 100p 10n 100n)
vin_c1 code1 0 pulse({vdd} 0 1n 100p 100p 10n 100n)
vin_c2 code2 0 pulse({vdd} 0 1n 100p 100p 10n 100n)
vin_c3 code3 0 pulse({vdd} 0 1n 100p 100p 10n 100n)
vin_c4 code4 0 pulse({vdd} 0 1n 100p 100p 10n 100n)

xdrv en_bias en_lna en_st en_sb en_term en_det az strobe code0 code1 code2 code3 code4
+ en_bias_t en_bias_b en_lna_t en_lna_b en_st_t en_st_b en_sb_t en_sb_b en_term_t en_term_b
+ en_det_t en_det_b az_t az_b strobe_t strobe_b code0_t code0_b code1_t code1_b code2_t code2_b
+ code3_t code3_b code4_t code4_b vdd_drv 0 drivers

* OWN LOADS
rtone tone 0 50
xpad_tone tone vdd_pad 0 rf_pad
xatt tone atn code0_t code0_b code1_t code1_b code2_t code2_b code3_t code3_b code4_t code4_b 0 attenuator
xtpad atn node_t 0 test_pad
xst node_t rfin en_st_t en_st_b 0 rf_switch
xsb node_t rfout en_sb_t en_sb_b 0 rf_switch
xterm rfout en_term_t en_term_b 0 rf_term
xpad_in rfin vdd_pad 0 rf_pad
xpad_out rfout vdd_pad 0 rf_pad
rlna rfin 0 50
rout rfout 0 10k

* ESTIMATED LOADS OF THE OTHER BLOCKS
cbias_t en_bias_t 0 20f
cbias_b en_bias_b 0 20f
clna_t en_lna_t 0 20f
clna_b en_lna_b 0 20f
cdet_t en_det_t 0 40f
cdet_b en_det_b 0 40f
caz_t az_t 0 20f
caz_b az_b 0 20f
cclk strobe_t 0 60f
cstrobe_b strobe_b 0 10f

* WIRE, 5 FF ON EVERY OUTPUT
xw1 en_bias_t 0 cparasitic c=5f
xw2 en_bias_b 0 cparasitic c=5f
xw3 en_lna_t 0 cparasitic c=5f
xw4 en_lna_b 0 cparasitic c=5f
xw5 en_st_t 0 cparasitic c=5f
xw6 en_st_b 0 cparasitic c=5f
xw7 en_sb_t 0 cparasitic c=5f
xw8 en_sb_b 0 cparasitic c=5f
xw9 en_term_t 0 cparasitic c=5f
xw10 en_term_b 0 cparasitic c=5f
xw11 en_det_t 0 cparasitic c=5f
xw12 en_det_b 0 cparasitic c=5f
xw13 az_t 0 cparasitic c=5f
xw14 az_b 0 cparasitic c=5f
xw15 strobe_t 0 cparasitic c=5f
xw16 strobe_b 0 cparasitic c=5f
xw17 code0_t 0 cparasitic c=5f
xw18 code0_b 0 cparasitic c=5f
xw19 code1_t 0 cparasitic c=5f
xw20 code1_b 0 cparasitic c=5f
xw21 code2_t 0 cparasitic c=5f
xw22 code2_b 0 cparasitic c=5f
xw23 code3_t 0 cparasitic c=5f
xw24 code3_b 0 cparasitic c=5f
xw25 code4_t 0 cparasitic c=5f
xw26 code4_b 0 cparasitic c=5f

.control
save en_bias_t en_bias_b en_lna_t en_lna_b en_st_t en_st_b en_sb_t en_sb_b en_term_t en_term_b en_det_t en_det_b az_t az_b strobe_t strobe_b code0_t code0_b code1_t code1_b code2_t code2_b code3_t code3_b code4_t code4_b xatt.gb4 xatt.gs4b xst.ga xsb.gs xterm.g vdrv#branch vdd_drv
tran 2p 40n
let vhi = v(vdd_drv)
let lo = 0.1*vhi[0]
let hi = 0.9*vhi[0]
set emax = 0

* EDGES
* 10 to 90 % on the first rise and the first fall of every output
foreach n en_bias_t en_bias_b en_lna_t en_lna_b en_st_t en_st_b en_sb_t en_sb_b en_term_t en_term_b en_det_t en_det_b az_t az_b strobe_t strobe_b code0_t code0_b code1_t code1_b code2_t code2_b code3_t code3_b code4_t code4_b
  meas tran tr_$n trig v($n) val=$&lo rise=1 targ v($n) val=$&hi rise=1
  meas tran tf_$n trig v($n) val=$&hi fall=1 targ v($n) val=$&lo fall=1
  let edge = 0.5*(tr_$n + tf_$n + abs(tr_$n - tf_$n))*1e12
  echo "edge_ps_$n = $&edge"
  let m = 0.5*($emax + edge + abs(edge - $emax))
  set emax = "$&m"
end
echo "edge_max_ps = $emax"

* GATE SETTLING
* Switch gates sit behind 10 kohm, so they settle more slowly than the driver outputs.
* Time from the input's 50 % point at 1.05 ns to 90 % of the gate's swing.
meas tran t_gb4 when v(xatt.gb4)=$&hi rise=1
meas tran t_gs4b when v(xatt.gs4b)=$&lo fall=1
meas tran t_ga when v(xst.ga)=$&hi rise=1
meas tran t_gs when v(xsb.gs)=$&lo fall=1
meas tran t_term when v(xterm.g)=$&hi rise=1
let s1 = 0.5*(t_gb4 + t_gs4b + abs(t_gb4 - t_gs4b))
let s2 = 0.5*(t_ga + t_gs + abs(t_ga - t_gs))
let s12 = 0.5*(s1 + s2 + abs(s1 - s2))
let settle = (0.5*(s12 + t_term + abs(s12 - t_term)) - 1.05e-9)*1e9
echo "gate_settle_ns = $&settle"

* POWER-DOWN LEAKAGE
meas tran idrv avg vdrv#branch from=35n to=40n
let leak_drv = -idrv*1e9
echo "idd_drivers_na = $&leak_drv"
.endc
.end
