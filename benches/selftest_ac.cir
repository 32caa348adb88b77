dablna receive-mode copy for the ac S21 of the self-test bench
.include st_ac_head.cir

* RECEIVE-MODE COPY, 50 OHM PORTS
xac p1 p2 tone_a vth_a vdd vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd cmp_a vdd 0 dablna_analog
vdd vdd 0 {vdd}
vs1 n1 0 dc 0 ac 1
rs1 n1 p1 50
rs2 p2 0 50
rtone_a tone_a 0 50
rvth_a vth_a 0 1k
ccmp_a cmp_a 0 2f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac lin 5 7.9e9 8.1e9
wrdata st_ac.dat v(p1) v(p2)
.endc
.end
