.subckt rf_term rf on on_b vss
* R_TERM, with the switch, is 79 to 98 ohm over the corners (88 ohm at tt), above the 50 ohm of the
* ac S21: the follower's output is not 50 ohm, and at this value the LNA and bypass searches read
* the gain within 0.15 dB of S21 at 8 GHz in ac at ss_cold, tt and ff_hot (tp_path, with Lout)
xr rf x vss rppd w=12u l=3.5u b=0
xm x g vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=5 rfmode=1    ; 100 um, Ron 6.2 ohm, 7.8 ohm at ss_hot
* the gate resistor lets the gate follow the drain when off, which takes 20 fF off RFOUT
xrg on g vss rppd w=0.5u l=38.65u b=0                         ; 20 kohm, gate settles within 8 ns
.ends rf_term
