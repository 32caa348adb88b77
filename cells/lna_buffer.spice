.subckt lna_buffer in out vb4 vdd vss
* 80 um follower at 6 mA: the follower set the IIP3 at 2 mA, and its output swing is now a third of its current
xm3 vdd in src vss sg13_lv_nmos w=4u l=0.13u ng=2 m=20 rfmode=1
* 120 fingers of 1 um: the bias replica is one finger at 1/120 of the current
xm4 src vb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=60
* 2 pF DC block: 10 ohm at 8 GHz
xcout src out cap_cmim w=36.5u l=36.5u
.ends lna_buffer
