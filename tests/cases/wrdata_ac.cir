RC low-pass in the wrdata layout that the measurement code reads
v1 a 0 dc 0 ac 1
r1 a b 50
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
ac lin 4 1g 4g
wrdata wrdata_ac.dat v(a) v(b)
.endc
.end
