.subckt lna_bias bias bias_b lna lna_b det det_b vb1 vb2 servo vb4 idet vdd vss

* CONSTANT-GM CORE
* K = 4 and L = 1 um for low output conductance; 20 uA at tt
* The PMOS pair is 16 um wide so that every mirror output has a VDSAT of 0.14 to 0.23 V
xmc vp vp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xmd vgn vp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xma vgn vgn vss vss sg13_lv_nmos w=4u l=1u ng=1
xmb vp vgn ns vss sg13_lv_nmos w=4u l=1u ng=1 m=4
xrs ns vss vss rppd w=1u l=18.6u b=0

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
* in units of the core's 16u/1u device
xmi1 i1 vp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=4      ; 4 units into the M1 diode
xsi1 vb1 lna_b i1 vdd sg13_lv_pmos w=16u l=0.13u ng=2     ; 16 um, under 50 mV of drop at up to 130 uA
xmfb servo vp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=4    ; 4 units, VB2's pull-up after the enable step
xmi4 i4 vp vdd vdd sg13_lv_pmos w=40u l=1u ng=5           ; 2.5 units into the M4 diode
xsi4 vb4 lna_b i4 vdd sg13_lv_pmos w=16u l=0.13u ng=2
xmdet idn vp vdd vdd sg13_lv_pmos w=8.5u l=1u ng=1        ; about 11 uA into the detector at tt
xsdet idet det_b idn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* M1 AND M4 REPLICAS
* one finger of M1 and of M4; the 80 uA diode gives about 4 mA in M1's 60 fingers at its lower VDS
xm1d vb1 vb1 s1d vss sg13_lv_nmos w=2u l=0.13u ng=1
xr1d s1d vss vss rppd w=4u l=0.32u b=0                   ; 60 times the DC resistance of Ls
xm4d vb4 vb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* STACK REPLICA
* 1/60 of the stack: M1r is one finger of M1, M2r is M2's 80 um over 60, and R3r and R1r are 60 times
* the DC resistance of L3 and Ls
xm2r vdd vb2 xr vss sg13_lv_nmos w=1.33u l=0.13u ng=1
xr3r xr d1r vss rppd w=1u l=2.87u b=0
xm1r d1r vb1 s1r vss sg13_lv_nmos w=2u l=0.13u ng=1
xr1r s1r vss vss rppd w=4u l=0.32u b=0

* VB2 SERVO
* Holds M1r's drain, and so M1's, at vref. The target is 0.12 VDD from the divider plus half a unit of
* the core current into the divider's 10 k, so it rises with M1's current and VDSAT towards ff_hot.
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
xcc n1 servo cap_cmim w=16.3u l=16.3u                    ; 0.4 pF, phase margin above 60 degrees at every corner
xncs servo n1 scs vss sg13_lv_nmos w=2u l=1u ng=1 m=8
xscs scs lna vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xn1off n1 lna_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* DISABLE OF THE LNA BIAS
* VB2 parks at VDD, so M2 blocks nothing and M1 alone holds the stack off
xpd1 vb1 lna_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpu2 vb2 lna vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd4 vb4 lna_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* DECOUPLING
* keeps the RF on the gate feeds out of the mirrors
xcd1 vb1 vss cap_cmim w=25.8u l=25.8u
xcd2 vb2 vss cap_cmim w=18.3u l=18.3u
xcd4 vb4 vss cap_cmim w=25.8u l=25.8u
.ends lna_bias
