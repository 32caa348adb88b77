tp_term: rf_term resistance on and capacitance off at 8 GHz
.option num_threads=1

vdd vdd 0 {vdd}

* ON, GATE AT VDD
von son 0 dc 0 ac 1
ron son rf_on 50
xon rf_on vdd 0 0 rf_term

* OFF, GATE AT 0
voff soff 0 dc 0 ac 1
roff soff rf_off 50
xoff rf_off 0 vdd 0 rf_term

.control
ac lin 1 8e9 8e9
let z = 50*v(rf_on)/(1 - v(rf_on))
let r = real(z)
let x = imag(z)
let y = (1 - v(rf_off))/50/v(rf_off)
let c = imag(y)/(2*pi*8e9)*1e15
echo "r_term_ohm = $&r"
echo "x_term_ohm = $&x"
echo "c_off_ff = $&c"
.endc
.end
