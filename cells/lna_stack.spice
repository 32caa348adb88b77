.subckt lna_stack g1 s1 d1 x d2 vb1 vb2 d1r sense vdd vss

* INPUT STAGE
* 120 um in 60 fingers of 2 um (Cgs about 140 fF): wider than the 80 um noise optimum for a lower VDSAT
xm1 d1 g1 s1 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=30 rfmode=1
* 5 k: 0.1 dB of NF; the 0.7 pF on VB1 in lna_bias keeps the RF out of the bias loop
xrb1 vb1 g1 vss rppd w=0.5u l=9.5u b=0

* SECOND STAGE
* 80 um in 60 fingers of 1.33 um: the same finger count as M1, at a VGS that leaves VB2 its room
xm2 d2 g2 x vss sg13_lv_nmos w=2.66u l=0.13u ng=2 m=30 rfmode=1
* 2.4 pF against Cgs2 and its Miller capacitance; 7 ns with the 3 k gate feed
xc2 d1 g2 cap_cmim w=40u l=40u
xrb2 vb2 g2 vss rppd w=0.5u l=5.6u b=0
* 6 pF holds node X at AC ground: 3.3 ohm at 8 GHz
xc3 x vss cap_cmim w=63.2u l=63.2u

* STACK COPY
* Eight fingers of M1 under eight of M2 carry 8/60 of the stack current. Each copy is drawn with the
* RF generator at its device's finger size between the two halves of that device's array, as four
* two-finger devices that share their diffusions, and is written so here. The kit draws w and l once
* an instance; make pex merges the extracted copy into one instance, the cautious side.
* lna_core ties sense to VB1, so the copy is a diode through M2R: the current source in lna_bias
* sets the copy's current and the VB2 servo holds d1r at M1's drain voltage. R3R is 60/8 times
* L3's DC resistance. At ff_hot M2R runs 64 mV into triode, so d1 sits 44 mV above d1r (20 mV at
* ss_cold), on M1's side; the per-finger currents of M1 and M1R still agree within 0.5 %.
xm2ra sense vb2 xr vss sg13_lv_nmos w=2.66u l=0.13u ng=2 rfmode=1
xm2rb sense vb2 xr vss sg13_lv_nmos w=2.66u l=0.13u ng=2 rfmode=1
xm2rc sense vb2 xr vss sg13_lv_nmos w=2.66u l=0.13u ng=2 rfmode=1
xm2rd sense vb2 xr vss sg13_lv_nmos w=2.66u l=0.13u ng=2 rfmode=1
xr3r xr d1r vss rppd w=4u l=1.06u b=0
xm1ra d1r vb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1rb d1r vb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1rc d1r vb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1rd d1r vb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* DAMPING
* 400 ohm across L3 lowers the first tank's Q to flatten S21 and keeps Miller feedback on M1 small
xrd1 d1 x vss rppd w=2u l=2.8u b=0
.ends lna_stack
