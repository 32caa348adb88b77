.subckt lna_buffer in out vb4 vdd vss
* 40 um follower at 2 mA: about 50 ohm out, so RFOUT is near matched
xm3 vdd in src vss sg13_lv_nmos w=4u l=0.13u ng=2 m=10 rfmode=1
* 40 fingers of 1 um: the bias replica is one finger at 1/40 of the current
xm4 src vb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=20
* 2 pF DC block: 10 ohm at 8 GHz
xcout src out cap_cmim w=36.5u l=36.5u
.ends lna_buffer
