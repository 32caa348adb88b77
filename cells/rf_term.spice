.subckt rf_term rf on on_b vss
xr rf x vss rppd w=12u l=1.72u b=0                            ; 43.5 ohm, centres R_TERM between ss_hot and ff_cold
xm x g vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=5 rfmode=1    ; 100 um, Ron 6.2 ohm, 7.8 ohm at ss_hot
* the gate resistor lets the gate follow the drain when off, which takes 20 fF off RFOUT
xrg on g vss rppd w=0.5u l=38.65u b=0                         ; 20 kohm, gate settles within 8 ns
.ends rf_term
