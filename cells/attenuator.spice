.subckt attenuator in out c0 c0_b c1 c1_b c2 c2_b c3 c3_b c4 c4_b vss

* Values are fitted, not taken from the matched pi formulas: the 32 code errors in the path
* (TONE pad in front, test_pad behind) were held within one band at all five corners.
* Shunt arms are narrow rsil, whose contacts follow temperature but not the res corner, and
* their switches are small where Ron may carry the arm. Every gate sits behind 20 kohm so that
* it follows its channel at 8 GHz.

* 1 DB
xrs0 in n1 vss rsil w=7.59u l=1.97u b=0                                ; 3.0 ohm
xmb0 in gb0 n1 vss sg13_lv_nmos w=10.0u l=0.13u ng=2 m=1 rfmode=1       ; 10 um, Rs carries the bypass
xrg0 c0_b gb0 vss rppd w=0.5u l=38.65u b=0                             ; 20 kohm
xrp0a in sh0a vss rsil w=0.5u l=0.5u b=0                               ; 25 ohm, shortest rsil
xms0a sh0a gs0a vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 rfmode=1   ; Ron 620 ohm is the arm
xrgs0a c0 gs0a vss rppd w=0.5u l=38.65u b=0
xrp0b n1 sh0b vss rsil w=0.5u l=0.5u b=0                               ; 25 ohm
xms0b sh0b gs0b vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1 rfmode=1   ; Ron 240 ohm is the arm
xrgs0b c0 gs0b vss rppd w=0.5u l=38.65u b=0

* 2 DB
xrs1 n1 n2 vss rsil w=5.46u l=10.8u b=0                                ; 15.5 ohm
xmb1 n1 gb1 n2 vss sg13_lv_nmos w=10.39u l=0.13u ng=2 m=5 rfmode=1      ; 52 um, Ron 12 ohm
xrg1 c1_b gb1 vss rppd w=0.5u l=38.65u b=0
xrp1a n1 sh1a vss rsil w=0.5u l=34.0u b=0                              ; 485 ohm
xms1a sh1a gs1a vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 rfmode=1   ; Ron 620 ohm, half the arm
xrgs1a c1 gs1a vss rppd w=0.5u l=38.65u b=0
xrp1b n2 sh1b vss rsil w=0.5u l=8.07u b=0                              ; 129 ohm
xms1b sh1b gs1b vss vss sg13_lv_nmos w=11.99u l=0.13u ng=2 m=1 rfmode=1 ; Ron 52 ohm
xrgs1b c1 gs1b vss rppd w=0.5u l=38.65u b=0

* 4 DB
xrs2 n2 n3 vss rsil w=3.78u l=13.16u b=0                               ; 26.7 ohm
xmb2 n2 gb2 n3 vss sg13_lv_nmos w=9.87u l=0.13u ng=2 m=6 rfmode=1       ; 59 um, Ron 10.5 ohm
xrg2 c2_b gb2 vss rppd w=0.5u l=38.65u b=0
xrp2a n2 sh2a vss rsil w=0.5u l=6.95u b=0                              ; 113 ohm
xms2a sh2a gs2a vss vss sg13_lv_nmos w=6.04u l=0.13u ng=2 m=1 rfmode=1  ; Ron 100 ohm
xrgs2a c2 gs2a vss rppd w=0.5u l=38.65u b=0
xrp2b n3 sh2b vss rsil w=0.5u l=5.51u b=0                              ; 94 ohm
xms2b sh2b gs2b vss vss sg13_lv_nmos w=8.16u l=0.13u ng=2 m=2 rfmode=1  ; 16 um, Ron 38 ohm
xrgs2b c2 gs2b vss rppd w=0.5u l=38.65u b=0

* 8 DB
xrs3 n3 n4 vss rsil w=2.11u l=15.17u b=0                               ; 54.4 ohm
xmb3 n3 gb3 n4 vss sg13_lv_nmos w=9.84u l=0.13u ng=2 m=7 rfmode=1       ; 69 um, Ron 9 ohm
xrg3 c3_b gb3 vss rppd w=0.5u l=38.65u b=0
xrp3a n3 sh3a vss rsil w=0.5u l=3.09u b=0                              ; 60 ohm
xms3a sh3a gs3a vss vss sg13_lv_nmos w=11.39u l=0.13u ng=2 m=3 rfmode=1 ; 34 um, Ron 18 ohm
xrgs3a c3 gs3a vss rppd w=0.5u l=38.65u b=0
xrp3b n4 sh3b vss rsil w=0.5u l=5.3u b=0                               ; 91 ohm
xms3b sh3b gs3b vss vss sg13_lv_nmos w=9.0u l=0.13u ng=2 m=3 rfmode=1   ; 27 um, Ron 23 ohm
xrgs3b c3 gs3b vss rppd w=0.5u l=38.65u b=0

* 16 DB
* The series arm is below the matched 154 ohm because the bypass switch's off capacitance
* (about 17 fF) lies across it.
xrs4 n4 out vss rsil w=0.5u l=9.37u b=0                                ; 147 ohm
xmb4 n4 gb4 out vss sg13_lv_nmos w=9.78u l=0.13u ng=2 m=8 rfmode=1      ; 78 um, Ron 8 ohm
xrg4 c4_b gb4 vss rppd w=0.5u l=38.65u b=0
xrp4a n4 sh4a vss rsil w=1.23u l=9.03u b=0                             ; 58 ohm
xms4a sh4a gs4a vss vss sg13_lv_nmos w=9.33u l=0.13u ng=2 m=3 rfmode=1  ; 28 um, Ron 22 ohm
xrgs4a c4 gs4a vss rppd w=0.5u l=38.65u b=0
xrp4b out sh4b vss rsil w=1.75u l=6.53u b=0                            ; 31 ohm
xms4b sh4b gs4b vss vss sg13_lv_nmos w=9.46u l=0.13u ng=2 m=6 rfmode=1  ; 57 um, Ron 11 ohm
xrgs4b c4 gs4b vss rppd w=0.5u l=38.65u b=0
.ends attenuator
