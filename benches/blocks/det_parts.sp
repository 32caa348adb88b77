* Bench-side parts shared by the detector testbenches

* CONTROL DRIVER
* Two inverters turn an ideal logic edge into a rail-to-rail pair with real
* edges, as the drivers block gives.
.subckt det_driver in out out_b vdd vss
xinv1_n out_b in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv1_p out_b in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinv2_n out out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv2_p out out_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends det_driver

* RFOUT
* 50 ohm source into rf_term (50 ohm) and the pad (100 fF).
.subckt det_rfout drive rf vss
rsource drive rf 50
rterm rf vss 50
cpad rf vss 100f
.ends det_rfout

* BIAS
* By default the detector's current comes from lna_bias with the LNA mirrors
* off, as in the bypass search, so it is what the IP gives at the corner.
* ib above zero replaces it by an ideal source that ramps up over 40 ns.
.subckt det_source en en_b ibias vdd vss ib=0
.if (ib > 0)
iideal vdd ibias pwl(0 0 20n 0 60n {ib})
.else
vlna lna vss 0
vlna_b lna_b vdd 0
xbias en en_b lna lna_b en en_b vb1 vb2 vb2 d1r vb4 ibias vdd vss lna_bias
* the servo senses the stack replica's drain in lna_stack, which sits near VDD with the LNA off
rd1r d1r vdd 10k
.endif
.ends det_source
