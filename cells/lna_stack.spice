.subckt lna_stack g1 s1 d1 x d2 vb1 vb2 vdd vss

* INPUT STAGE
* 120 um in 60 fingers of 2 um (Cgs about 140 fF): wider than the 80 um noise optimum for a lower VDSAT
xm1 d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=30 rfmode=1
* 5 k: 0.1 dB of NF, 7 ns with Cgs and Cin
xrb1 vb1 g1 vss rppd w=0.5u l=9.5u b=0

* SECOND STAGE
* 80 um in 40 fingers of 2 um: VGS low enough that VB2 stays under VDD at ss_hot; a wider M2 loads
* the first tank with its Miller capacitance
xm2 d2 g2 x vss sg13_lv_nmos w=4u l=0.13u ng=2 m=20 rfmode=1
* 2.4 pF against Cgs2 and its Miller capacitance; 7 ns with the 3 k gate feed
xc2 d1 g2 cap_cmim w=40u l=40u
xrb2 vb2 g2 vss rppd w=0.5u l=5.6u b=0
* 6 pF holds node X at AC ground: 3.3 ohm at 8 GHz
xc3 x vss cap_cmim w=63.2u l=63.2u

* DAMPING
* 400 ohm across L3 lowers the first tank's Q to flatten S21 and keeps Miller feedback on M1 small
xrd1 d1 x vss rppd w=2u l=2.8u b=0
* about 0.5 k across L5 takes the 3 dB that the 6 mA follower adds back out of the second stage
xrd2 d2 vdd vss rppd w=1u l=1.6u b=0
.ends lna_stack
