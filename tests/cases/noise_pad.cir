Ideal 6 dB pi pad at 290 K from a 50 ohm source into a noiseless 50 ohm load
.temp 16.85
.param rshunt=150.48 rseries=37.35
vs e1 0 dc 0 ac 1
rs e1 p1 50 noisy=0
ra p1 0 {rshunt}
rb p1 p2 {rseries}
rc p2 0 {rshunt}
rl p2 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(p2) vs dec 20 1g 20g
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
