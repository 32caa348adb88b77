.subckt lna_buffer in out vb4 sense vdd vss

* FOLLOWER
* 72 um in 40 fingers of 1.8 um at 2 mA: gm + gmb near 20 mS, so Lout matches RFOUT
xm3 vdd in src vss sg13_lv_nmos w=3.6u l=0.13u ng=2 m=20 rfmode=1
* 40 fingers of 1 um as two devices in series, each 0.2 um long, both gates on VB4: in receive
* the pair works as one 0.4 um device (a VGS above 0.6 V for the VB4 loop's output, and a
* better-matched copy). With VB4 at VSS the node between them rises and turns the upper device
* below its threshold, where one 0.4 um device, whose threshold is lower than at 0.13 um, leaks
* 11 nA/um at ff_hot (0.43 uA).
xm4 src vb4 m4m vss sg13_lv_nmos w=2u l=0.2u ng=2 m=20
xm4s m4m vb4 vss vss sg13_lv_nmos w=2u l=0.2u ng=2 m=20
* 2 pF DC block: 10 ohm at 8 GHz
xcout src out cap_cmim w=36.5u l=36.5u

* FOLLOWER COPY
* Two fingers of M3 over two of M4, 1/20 of the follower, each drawn with its device's generator in
* the middle of that device's array. M3R holds M4R at M4's drain voltage: its gate is at VDD, about
* 20 mV above M3's, and its drain sits under the sense resistor in lna_bias. At ff_hot M3R is 22 mV
* into triode, which leaves s3r 10 mV under M4's drain.
xm3r sense vdd s3r vss sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1 rfmode=1
xm4r s3r vb4 m4rm vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1
xm4rs m4rm vb4 vss vss sg13_lv_nmos w=2u l=0.2u ng=2 m=1
.ends lna_buffer
