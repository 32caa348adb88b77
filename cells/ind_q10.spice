.subckt ind_q10 a b l=1n
* Q of 10 at 8 GHz; the series R carries DC too
L1 a mid {l}
R1 mid b {2*3.14159265*8e9*l/10}
.ends ind_q10
