tp_rfpad: rf_pad capacitance at 8 GHz and supply leakage
.option num_threads=1

vdd vdd 0 {vdd}
vport sport 0 dc 0 ac 1
rport sport pad 50
xpad pad vdd 0 rf_pad

* Leakage is taken from a transient, because a failed operating point would pass unnoticed.
.control
ac lin 1 8e9 8e9
let y = (1 - v(pad))/50/v(pad)
let c = imag(y)/(2*pi*8e9)*1e15
echo "c_pad_ff = $&c"
tran 10p 2n
meas tran idd_avg avg i(vdd) from=1n to=2n
let leak = -idd_avg*1e9
echo "idd_pad_na = $&leak"
.endc
.end
