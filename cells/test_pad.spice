.subckt test_pad in out vss
* wide, short rppd so that the contacts, which hold their value over the res corners, carry a quarter to a third of each arm
xrp_in in vss vss rppd w=2u l=0.87u b=0     ; 148 ohm, input at 50 ohm with the switch and its 50 ohm load behind
xrs in out vss rppd w=4u l=0.54u b=0        ; 52.6 ohm
xrp_out out vss vss rppd w=8u l=0.77u b=0   ; 34 ohm, 24.7 ohm at node T, so the source behind one on switch centres on 50 ohm
.ends test_pad
