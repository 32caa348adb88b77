.subckt lna_bias bias bias_b lna lna_b det det_b vb1 vb2 servo d1r vb4 sense4 idet vdd vss

* CONSTANT-GM CORE
* K = 4; 40 uA a branch at tt, two units of 20 uA
* The loop multiplies the pairs' offsets, so the pairs set most of the reference's spread: at 4u/2u
* and 16u/1u they gave 2.0 % of M1's current (sigma) and at these sizes 1.4 %. Larger pairs at the
* same current made the core settle in more than 200 ns at ss_hot, so area came with current here.
* The PMOS W/L of 32 at 40 uA gives every mirror output (W/L 16 a unit) a VDSAT of 0.14 to 0.23 V.
xmc vp vp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xmd vgn vp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xma vgn vgn vss vss sg13_lv_nmos w=8u l=2u ng=2
xmb vpm vgn ns vss sg13_lv_nmos w=8u l=2u ng=2 m=4
xrsa ns nsb vss rppd w=1u l=5.45u b=0
xrsb nsb vss vss rsil w=0.5u l=108.175u b=0        ; drawn straight, as five 21.05 um runs with four bends would measure

* START-UP
* Ms2 is a weak pull-up that Ms3 overcomes once the core carries current
xms2 st bias_b vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1   ; 2 to 4 uA
xms3 st vgn vss vss sg13_lv_nmos w=4u l=2u ng=1        ; one unit, so it sinks 20 uA against the 2 to 4 uA pull-up at every corner
xms1 vp st vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xms4 st bias_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* CORE DISABLE
* With the core off, vp sits at VDD and vgn at VSS. Xsb opens Mb's drain, so that the 32 um of Mb,
* which leaks 8 nA/um at ff_hot with 1.26 V across it (0.31 uA), sits under an open 0.13 um switch.
* Four fingers of 4 um: at VGS near 0.6 V in receive it lowers M1's current by 1 to 2 %.
xoff1 vp bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff2 vgn bias_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb vp bias vpm vss sg13_lv_nmos w=16u l=0.13u ng=4

* SENSE AND REFERENCE
* One unit drops about 0.38 V across rref, and the follower copy's current drops the same across rs4,
* so that copy carries 4.9 units.
xrref vdd ref vss rppd w=1u l=65u b=0
xrs4 vdd sense4 vss rppd w=1u l=14.9u b=0
xmr ref vgn nr vss sg13_lv_nmos w=4u l=2u ng=1           ; one unit
xsr nr lna vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* STACK COPY CURRENT
* About 20 units into the drain of M2R, whose gate is VB2 and whose source feeds the copy of M1. VB1 is
* that node, a diode through the copy's cascode, so the copy of M1 carries this current at the
* drain voltage that the VB2 servo holds. Its loop crosses unity at 0.5 to 0.8 GHz with 90 degrees.
xmi1 i1 vp vdd vdd sg13_lv_pmos w=190u l=0.5u ng=38
xsi1 vb1 lna_b i1 vdd sg13_lv_pmos w=32u l=0.13u ng=4

* VB4 LOOP
* the same for the follower copy and VB4
xt4 t4 vgn nt4 vss sg13_lv_nmos w=4u l=2u ng=1
xst4 nt4 lna vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xa4 pa4 sense4 t4 vss sg13_lv_nmos w=4u l=1u ng=1
xb4 pb4 ref t4 vss sg13_lv_nmos w=4u l=1u ng=1
xla4 pa4 pa4 vl vdd sg13_lv_pmos w=16u l=1u ng=2
xlb4 pb4 pb4 vl vdd sg13_lv_pmos w=16u l=1u ng=2
xka4 vb4 pa4 vl vdd sg13_lv_pmos w=16u l=1u ng=2
xkb4 nb4 pb4 vl vdd sg13_lv_pmos w=16u l=1u ng=2
xnb4 nb4 nb4 vss vss sg13_lv_nmos w=8u l=2u ng=2
xno4 vb4 nb4 vss vss sg13_lv_nmos w=8u l=2u ng=2

* LOOP DISABLE
* the loads' supply is switched, so that no branch carries current with the LNA off
xsl vl lna_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4

* DETECTOR CURRENT
xmdet idn vp vdd vdd sg13_lv_pmos w=8.5u l=1u ng=1        ; about 11 uA into the detector at tt
xsdet idet det_b idn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* VB2 SERVO
* Holds the drain of the stack copy in lna_stack (d1r), and so M1's, at vref. The target is 0.12 VDD
* from the divider plus half a unit of the core current into the divider's 10 k, so it rises with M1's
* current and VDSAT towards ff_hot.
* Near the rail xmfb runs in triode and the output stage has little gain; the loop's gain is then in
* the first stage, and xcc splits the poles at n1 and at the output.
xrt vdd vref vss rppd w=0.5u l=170u b=0
xmref vref vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1         ; 1/2 unit
xrb vref rbs vss rppd w=0.5u l=22.8u b=0
xsrb rbs lna vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcref vref vss cap_cmim w=11.5u l=11.5u
xmt it vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1            ; 1/2 unit of tail
xst tail lna_b it vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpa na d1r tail tail sg13_lv_pmos w=10u l=0.5u ng=2
xpb n1 vref tail tail sg13_lv_pmos w=10u l=0.5u ng=2
xna na na vss vss sg13_lv_nmos w=2u l=1u ng=1
xnb n1 na vss vss sg13_lv_nmos w=2u l=1u ng=1
xcc n1 nz cap_cmim w=20u l=20u                          ; 0.6 pF and 2.6 k: phase margin above 50 degrees at every corner
xrz nz servo vss rppd w=0.5u l=5u b=0
xncs servo n1 scs vss sg13_lv_nmos w=2u l=1u ng=1 m=4
xscs scs vb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1          ; gated by VB1, so that the servo cannot pull VB2 down before the stack copy conducts
xn1off n1 lna_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmfb servo vp vdd vdd sg13_lv_pmos w=32u l=1u ng=4        ; two units, VB2's pull-up

* DISABLE OF THE LNA BIAS
* VB2 parks at VDD, so M2 blocks nothing and M1 alone holds the stack off
xpd1 vb1 lna_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdr d1r lna_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpu2 vb2 lna vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd4 vb4 lna_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* DECOUPLING
* keeps the RF on the gate feeds out of the loops
xcd1 vb1 vss cap_cmim w=18.3u l=18.3u
xcd2 vb2 vss cap_cmim w=14.1u l=14.1u
* 24 um: the VB4 loop's phase margin is 47 degrees at ff_cold (40 degrees at 20 um), and the LNA
* wakes within 100 ns at ss_cold with the two-device M4 (102 ns at 25.8 um)
xcd4 vb4 vss cap_cmim w=24u l=24u
.ends lna_bias
