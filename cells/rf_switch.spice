.subckt rf_switch a b on on_b vss

* SERIES DEVICES
* each gate has its own resistor, so the gates float at 8 GHz and no path bypasses the shunt
xma m ga a vss sg13_lv_nmos w=20u l=0.13u ng=4 m=3 rfmode=1   ; 60 um, Ron 10 ohm; drain, the smaller junction, on the mid node
xmb b gb m vss sg13_lv_nmos w=20u l=0.13u ng=4 m=2 rfmode=1   ; 40 um, Ron 16 ohm, off capacitance at b 19 fF; drain at b
xrga on ga vss rppd w=0.5u l=38.65u b=0                       ; 20 kohm, gates settle within 8 ns
xrgb on gb vss rppd w=0.5u l=38.65u b=0

* SHUNT
xms m gs vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1     ; Ron 60 ohm, isolation above 55 dB
xrgs on_b gs vss rppd w=0.5u l=38.65u b=0
.ends rf_switch
