.subckt detector rf vth az az_b en en_b ibias outp outn vdd vss

* BIAS
* ibias enters a wide diode in weak inversion. The reference is a Widlar copy of it, four times
* as wide with xref_res in its source, so its current is the thermal voltage times ln 16 over
* xref_res, and it moves with ibias only by the logarithm. Every other current is a PMOS copy of
* the reference, so each current times an rppd load follows absolute temperature, and the gain of
* each preamp stage holds over the corners.
xbias_in ibias ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=8   ; 11 uA at tt
xbias_off ibias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds ibias low while en is low
xref_sink ref_bias ibias ref_src vss sg13_lv_nmos w=160u l=0.5u ng=32   ; 5 uA at tt
xref_res ref_src ref_gnd vss rppd w=0.5u l=34u b=0   ; 18 kohm
xref_sw ref_gnd en vss vss sg13_lv_nmos w=4u l=0.13u ng=1   ; opens while off, since the wide device leaks 1.4 uA at ff_hot
xref_diode ref_bias ref_bias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xref_off ref_bias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xref_kick en_b ref_bias cap_cmim w=11.5u l=11.5u   ; 200 fF, takes ref_bias most of the way down as en rises

* SQUARER BIAS
* The diode is a copy of the squarer with its source resistor, so the squarer carries this current.
xsq_src vsq ref_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2   ; 2 references
xsq_diode vsq vsq src_bias vss sg13_lv_nmos w=16u l=0.13u ng=8
xret_bias src_bias ret_bias vss rppd w=1u l=5u b=0   ; as the squarer's return
xsw_bias ret_bias en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xsq_off vsq en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsq_dec vsq vss cap_cmim w=12.9u l=12.9u   ; 250 fF, keeps the squarer gate near RF ground
xsq_kick en vsq cap_cmim w=11.5u l=11.5u   ; 200 fF, lifts vsq most of the way as en rises

* SQUARER AND REPLICA
* RFOUT drives the squarer's source through xcouple, and the source returns to ground through
* 1.3 kohm and a switch that opens while the detector is off, so RFOUT then sees no resistor.
* The source node is never floating: the return and 1/gm bleed any charge within a few ns, and
* they make a 300 MHz high-pass, so slow steps on RFOUT, such as the LNA output settling after it
* turns off, do not reach the squarer.
xcouple rf src_sq cap_cmim w=16.4u l=16.4u   ; 400 fF
xsquare source_sq vsq src_sq vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1   ; 11 uA near weak inversion
xret_sq src_sq ret_sq vss rppd w=1u l=5u b=0
xsw_sq ret_sq en vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; 80 ohm on
xhold_rep src_rep vss cap_cmim w=16.4u l=16.4u   ; matches xcouple
xreplica source_rep vsq src_rep vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xret_rep src_rep ret_rep vss rppd w=1u l=5u b=0
xsw_rep ret_rep en vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* CASCODES AND LOADS
xcascode_sq drain_sq casc source_sq vss sg13_lv_nmos w=4u l=0.13u ng=2
xcascode_rep drain_rep casc source_rep vss sg13_lv_nmos w=4u l=0.13u ng=2
xload_sq vdd drain_sq vss rppd w=0.5u l=85u b=0   ; 44 kohm
xload_rep vdd drain_rep vss rppd w=0.5u l=85u b=0
xsmooth_sq drain_sq sig vss rppd w=0.5u l=10u b=0   ; 5 kohm and 20 fF, the ripple filter
xsmooth_rep drain_rep rep vss rppd w=0.5u l=10u b=0
xsmooth_cap_sq sig vss cap_cmim w=3.6u l=3.6u
xsmooth_cap_rep rep vss cap_cmim w=3.6u l=3.6u

* CASCODE BIAS
* The diode has the cascode's current density, so the squarer drain sits at the drop across
* xcasc_res, which follows ibias times an rppd like the loads.
xcasc_src casc ref_bias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1   ; 1 reference
xcasc_top casc casc casc_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xcasc_res casc_mid vss vss rppd w=0.5u l=92u b=0   ; 48 kohm, 0.17 V at ss_cold

* INPUT FOLLOWERS
* The followers keep the coupling capacitors and the preamp gates off the load node.
xinbuf_sq sig_buf sig vdd vss sg13_lv_nmos w=16u l=0.13u ng=4   ; wide, to hold the preamp inputs high
xinbuf_rep rep_buf rep vdd vss sg13_lv_nmos w=16u l=0.13u ng=4
xinsink_sq sig_buf ibias sink_gnd vss sg13_lv_nmos w=40u l=0.5u ng=8   ; 1:1
xinsink_rep rep_buf ibias sink_gnd vss sg13_lv_nmos w=40u l=0.5u ng=8
xsink_sw sink_gnd en vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; opens while off, as xref_sw

* INPUT AUTO-ZERO
* Both preamp inputs are coupled through capacitors whose far sides are tied to the replica
* follower during az, which removes the squarer and replica mismatch before any gain. Both plates
* of each capacitor then move together while the stage settles. The ties are also closed while
* the detector is off, so every coupling capacitor rests near 0 V and az need not slew it.
xcouple_sq sig_buf pre_sq cap_cmim w=16.4u l=16.4u   ; 400 fF against 80 fF of pair gate
xlevel_sq pre_sq az rep_buf vss sg13_lv_nmos w=1u l=0.13u ng=1
xrest_sq pre_sq en_b rep_buf vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcouple_rep rep_buf pre_rep cap_cmim w=16.4u l=16.4u
xlevel_rep pre_rep az rep_buf vss sg13_lv_nmos w=1u l=0.13u ng=1   ; matches xlevel_sq
xrest_rep pre_rep en_b rep_buf vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Both ties let half their channel charge onto rep_buf as az falls. The dummy puts the same charge
* on sig_buf, so the step is common to both sides.
xlevel_dummy sig_buf az sig_buf vss sg13_lv_nmos w=1u l=0.13u ng=1

* PREAMP
* Two PMOS stages, the second coupled like the input, so that it never carries the first one's
* offset. Every tail is a copy of ibias and every load an rppd, so the load drops follow ibias
* times the sheet resistance.
xtail_a tail_a ref_bias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3   ; 3 references
xpair_a_sq mid_sq pre_sq tail_a tail_a sg13_lv_pmos w=24u l=0.3u ng=6   ; near weak inversion
xpair_a_rep mid_rep pre_rep tail_a tail_a sg13_lv_pmos w=24u l=0.3u ng=6
xload_a_sq mid_sq vss vss rppd w=0.5u l=107u b=0   ; 56 kohm
xload_a_rep mid_rep vss vss rppd w=0.5u l=107u b=0

xcouple_b_sq mid_sq mid_pre_sq cap_cmim w=8.2u l=8.2u   ; 100 fF, so the tie to mid_rep settles within az
xlevel_b_sq mid_pre_sq az mid_rep vss sg13_lv_nmos w=1u l=0.13u ng=1
xrest_b_sq mid_pre_sq en_b mid_rep vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcouple_b_rep mid_rep mid_pre_rep cap_cmim w=8.2u l=8.2u
xlevel_b_rep mid_pre_rep az mid_rep vss sg13_lv_nmos w=1u l=0.13u ng=1
xrest_b_rep mid_pre_rep en_b mid_rep vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlevel_b_dummy mid_sq az mid_sq vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as xlevel_dummy

xtail_b tail_b ref_bias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4   ; 4 references
xpair_b_sq neg mid_pre_sq tail_b tail_b sg13_lv_pmos w=12u l=0.3u ng=3   ; 35 fF of gate
xpair_b_rep pos mid_pre_rep tail_b tail_b sg13_lv_pmos w=12u l=0.3u ng=3
xload_b_sq neg vss vss rppd w=0.5u l=75u b=0   ; 39 kohm
xload_b_rep pos vss vss rppd w=0.5u l=75u b=0

* OUTPUT FOLLOWERS
* The followers drive the hold capacitors, so the output zero settles within a few ns of az and
* the comparator's kickback dies out within the strobe.
xfollow_p vss pos buf_p buf_p sg13_lv_pmos w=8u l=0.13u ng=4
xfollow_n vss neg buf_n buf_n sg13_lv_pmos w=8u l=0.13u ng=4
xsource_p buf_p ref_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2   ; 2 references
xsource_n buf_n ref_bias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* REFERENCES
* refp sits a PMOS gate-source voltage above vss and refn the same above vth. Near ground the off
* hold switches would leak enough at ff_hot to lose the held level in 100 ns; here their
* gate-source voltage is -0.3 V or lower. The vth pin sees only a gate.
xref_src_p refp ref_bias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4   ; 4 references, so the clamped outputs settle within 12 ns of az
xref_src_n refn ref_bias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xshift_p vss vss refp refp sg13_lv_pmos w=80u l=1u ng=16   ; 80 um2, 0.3 mV sigma, and near 0.46 V at ss_cold so that the clamps conduct
xshift_n vss vth refn refn sg13_lv_pmos w=80u l=1u ng=16

* OUTPUT AUTO-ZERO
* The output switches open about 12 ns after az falls, once the detector has settled from the
* input switches' step, so that step is zeroed too.
xdelay az az_slow vss rppd w=0.5u l=95u b=0   ; 50 kohm
xdelay_cap az_slow vss cap_cmim w=14u l=14u   ; 300 fF
xlate1_n az_slow_b az_slow vss vss sg13_lv_nmos w=0.3u l=1u ng=1   ; long channel limits crossing current on the slow edge
xlate1_p az_slow_b az_slow vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xlate2_n az_late az_slow_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlate2_p az_late az_slow_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xstore_p buf_p outp cap_cmim w=20u l=20u   ; 600 fF, 5x the comparator input
xstore_n buf_n outn cap_cmim w=20u l=20u
xzero_p outp az_late refp vss sg13_lv_nmos w=2u l=0.13u ng=1
xzero_n outn az_late refn vss sg13_lv_nmos w=2u l=0.13u ng=1
xzero_pp outp az_slow_b refp vdd sg13_lv_pmos w=6u l=0.13u ng=2   ; pulls the held node down after the followers start, which the NMOS cannot at ss_cold
xzero_pn outn az_slow_b refn vdd sg13_lv_pmos w=6u l=0.13u ng=2

.ends detector
