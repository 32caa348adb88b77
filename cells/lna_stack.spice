.subckt lna_stack g1 s1 d1 x d2 vb1 vb2 vdd vss

* INPUT STAGE
* 80 um in 40 fingers of 2 um: power-constrained noise optimum at 4 mA, inside the S11 bandwidth bound
xm1 d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=20 rfmode=1
* 5 k: 0.1 dB of NF, 3 ns with Cgs and Cin
xrb1 vb1 g1 vss rppd w=0.5u l=9.5u b=0

* SECOND STAGE
* 64 um in 32 fingers of 2 um: VGS low enough that VB2 stays under VDD at ss_cold
xm2 d2 g2 x vss sg13_lv_nmos w=4u l=0.13u ng=2 m=16 rfmode=1
* 1.34 pF against Cgs2 of about 130 fF; 4 ns with the 3 k gate feed
xc2 d1 g2 cap_cmim w=29.9u l=29.9u
xrb2 vb2 g2 vss rppd w=0.5u l=5.6u b=0
* 6 pF holds node X at AC ground: 3.3 ohm at 8 GHz
xc3 x vss cap_cmim w=63.2u l=63.2u

* DAMPING
* 268 ohm across L3 lowers the first tank's Q to flatten S21 and keeps Miller feedback on M1 small
xrd1 d1 x vss rppd w=2u l=1.8u b=0
* 3.2 k across L5 for the second tank
xrd2 d2 vdd vss rppd w=1u l=12u b=0
.ends lna_stack
