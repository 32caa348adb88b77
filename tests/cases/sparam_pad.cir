Ideal 6 dB pi pad between 50 ohm ports, driven from each side in turn
.param rshunt=150.48 rseries=37.35
vs1 e1 0 dc 0 ac 1
rs1 e1 p1 50
vs2 e2 0 dc 0 ac 0
rs2 e2 p2 50
ra p1 0 {rshunt}
rb p1 p2 {rseries}
rc p2 0 {rshunt}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 0.1g 30g
wrdata sp_fwd.dat v(p1) v(p2)
alter vs1 acmag=0
alter vs2 acmag=1
ac dec 20 0.1g 30g
wrdata sp_rev.dat v(p1) v(p2)
.endc
.end
