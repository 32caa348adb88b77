.subckt lna_bias bias bias_b lna lna_b det det_b vb1 vb2 vb4 idet vdd vss

* CONSTANT-GM CORE
* K = 4 and L = 1 um for low output conductance; 20 uA at tt
xmc vp vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmd vgn vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xma vgn vgn vss vss sg13_lv_nmos w=4u l=1u ng=1
xmb vp vgn ns vss sg13_lv_nmos w=4u l=1u ng=1 m=4
xrs ns vss vss rppd w=1u l=17u b=0

* START-UP
* Ms2 is a weak pull-up that Ms3 overcomes once the core carries current
xms2 st bias_b vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1   ; 2 to 4 uA
xms3 st vgn vss vss sg13_lv_nmos w=4u l=1u ng=1        ; copy of xma, so it sinks the core current against the 2 to 4 uA pull-up at every corner
xms1 vp st vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms4 st bias_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* CORE DISABLE
xoff1 vp bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff2 vgn bias_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* MIRROR OUTPUTS
* in units of the core's 4u/1u device: M1 diode 6, VB2 source 1/2, M4 diode 2.5, detector 1/2, servo tail 1/2
xmi1 i1 vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=6
xsi1 vb1 lna_b i1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmfb vb2 vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2
xmi4 i4 vp vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xsi4 vb4 lna_b i4 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmdet idn vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xsdet idet det_b idn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* M1 AND M4 REPLICAS
* one finger of M1 and of M4; the 120 uA diode gives about 4 mA in M1 at its lower VDS
xm1d vb1 vb1 s1d vss sg13_lv_nmos w=2u l=0.13u ng=1
xr1d s1d vss vss rppd w=4u l=0.32u b=0
xm4d vb4 vb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* STACK REPLICA
* M2r and M1r are one finger each of M2 and M1; R3r and R1r are 40 times the DC resistance of L3 and Ls
xm2r vdd vb2 xr vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xr3r xr d1r vss rppd w=1u l=2.2u b=0
xm1r d1r vb1 s1r vss sg13_lv_nmos w=2u l=0.13u ng=1
xr1r s1r vss vss rppd w=4u l=0.32u b=0

* VB2 SERVO
* holds M1r's drain, and so M1's, at 0.23 VDD; at ss_cold VB2 sits within 70 mV of VDD, where its PMOS
* source is in triode, so the gain is in the first stage and its output carries the dominant pole
xrt vdd vref vss rppd w=0.5u l=149.6u b=0
xrb vref rbs vss rppd w=0.5u l=44.5u b=0
xsrb rbs lna vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcref vref vss cap_cmim w=11.5u l=11.5u
xmt it vp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xst tail lna_b it vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpa na d1r tail tail sg13_lv_pmos w=10u l=0.5u ng=2
xpb n1 vref tail tail sg13_lv_pmos w=10u l=0.5u ng=2
xna na na vss vss sg13_lv_nmos w=2u l=1u ng=1
xnb n1 na vss vss sg13_lv_nmos w=2u l=1u ng=1
xcn1 n1 vss cap_cmim w=8.2u l=8.2u
xncs vb2 n1 scs vss sg13_lv_nmos w=2u l=1u ng=1 m=8
xscs scs lna vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xn1off n1 lna_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DISABLE OF THE LNA BIAS
* VB2 parks at VDD, so M2 blocks nothing and M1 alone holds the stack off
xpd1 vb1 lna_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpu2 vb2 lna vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd4 vb4 lna_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* DECOUPLING
* keeps the RF on the gate feeds out of the mirrors; 0.5 pF on VB2 sets the servo's dominant pole
xcd1 vb1 vss cap_cmim w=25.8u l=25.8u
xcd2 vb2 vss cap_cmim w=18.3u l=18.3u
xcd4 vb4 vss cap_cmim w=25.8u l=25.8u
.ends lna_bias
