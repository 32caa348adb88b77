.subckt detector rf vth az az_b en en_b ibias outp outn vdd vss

* BIAS
* The diode is a copy of the squarer, and the cascode gives the squarer about
* the same drain voltage, so the squarer carries ibias over corners.
xbias ibias ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=8   ; 10 uA
xbias_off ibias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds ibias low while en is low

* SQUARER INPUT
* During az the gate is tied to the bias; afterwards it holds that voltage on
* xcouple, so the bias noise is frozen into the zero and not seen per trial.
xcouple rf gate_sq cap_cmim w=16.4u l=16.4u   ; 400 fF, 96 % of RFOUT reaches the gate
xsample_n_sq ibias az gate_sq vss sg13_lv_nmos w=3u l=0.13u ng=1   ; wide, since at ss_cold it passes 0.5 V with 0.65 V of gate drive
xsample_p_sq ibias az_b gate_sq ibias sg13_lv_pmos w=3u l=0.13u ng=1   ; well at ibias for the same reason
xpark_sq ibias en_b gate_sq vss sg13_lv_nmos w=0.15u l=1u ng=1   ; weak, keeps the off gate from loading RFOUT

* REPLICA INPUT
* The replica gate carries the same switches and capacitance as the squarer
* gate, so charge injection and leakage move both gates alike.
xhold_rep gate_rep vss cap_cmim w=16.4u l=16.4u   ; matches xcouple
xsample_n_rep ibias az gate_rep vss sg13_lv_nmos w=3u l=0.13u ng=1
xsample_p_rep ibias az_b gate_rep ibias sg13_lv_pmos w=3u l=0.13u ng=1
xpark_rep ibias en_b gate_rep vss sg13_lv_nmos w=0.15u l=1u ng=1

* SQUARER AND REPLICA
xsquare source_sq gate_sq vss vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1   ; 10 uA near weak inversion, 16 fF of gate
xreplica source_rep gate_rep vss vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1   ; matches xsquare
xcascode_sq drain_sq casc source_sq vss sg13_lv_nmos w=4u l=0.13u ng=2   ; holds the squarer drain, 25 % more rectified current
xcascode_rep drain_rep casc source_rep vss sg13_lv_nmos w=4u l=0.13u ng=2
xload_sq vdd drain_sq vss rppd w=0.5u l=85u b=0   ; 44 kohm, 0.44 V drop leaves the cascode headroom at ss_cold
xload_rep vdd drain_rep vss rppd w=0.5u l=85u b=0
xsmooth_sq drain_sq sig vss rppd w=0.5u l=10u b=0   ; 5 kohm and 20 fF, the ripple filter
xsmooth_rep drain_rep rep vss rppd w=0.5u l=10u b=0
xsmooth_cap_sq sig vss cap_cmim w=3.6u l=3.6u
xsmooth_cap_rep rep vss cap_cmim w=3.6u l=3.6u

* CASCODE BIAS
xcasc_src casc ref_bias vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1   ; 2 uA
xcasc_top casc casc casc_mid vss sg13_lv_nmos w=4u l=0.13u ng=2   ; two gate-source drops, about 0.8 V
xcasc_bot casc_mid casc_mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* INPUT FOLLOWERS
* The followers keep the coupling capacitors and the preamp gates off the load
* node, whose time constant is then 1.2 to 1.7 ns.
xinbuf_sq sig_buf sig vdd vss sg13_lv_nmos w=4u l=0.13u ng=2
xinbuf_rep rep_buf rep vdd vss sg13_lv_nmos w=4u l=0.13u ng=2
xinsink_sq sig_buf ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=8   ; 10 uA, slews the coupling capacitor within az at ss_cold
xinsink_rep rep_buf ibias vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* INPUT AUTO-ZERO
* Both preamp inputs are coupled through capacitors whose far sides are tied
* to the replica follower during az, which removes the squarer and replica
* mismatch before any gain. Both plates of each capacitor then move together
* while the stage settles, so no large current flows through the switches.
xcouple_sq sig_buf pre_sq cap_cmim w=16.4u l=16.4u   ; 400 fF against 80 fF of pair gate
xlevel_sq pre_sq az rep_buf vss sg13_lv_nmos w=1u l=0.13u ng=1
xcouple_rep rep_buf pre_rep cap_cmim w=16.4u l=16.4u
xlevel_rep pre_rep az rep_buf vss sg13_lv_nmos w=1u l=0.13u ng=1   ; matches xlevel_sq

* PREAMP
* Two PMOS stages, the second coupled like the input, so that it never carries
* the first one's offset. The tails mirror the constant-gm current, and each
* load drop follows it, 1.5 times the tt value at ff_hot. The first pair's
* inputs sit at the follower level, near 0.26 V, so its load drop is kept to
* 0.3 V at tt to stay out of triode at ff_hot.
xtail_a tail_a ref_bias vdd vdd sg13_lv_pmos w=13u l=1u ng=5   ; 18 uA at tt, 0.3 V on the loads
xpair_a_sq mid_sq pre_sq tail_a tail_a sg13_lv_pmos w=24u l=0.3u ng=6   ; near weak inversion at 9 uA
xpair_a_rep mid_rep pre_rep tail_a tail_a sg13_lv_pmos w=24u l=0.3u ng=6
xload_a_sq mid_sq vss vss rppd w=0.5u l=67u b=0   ; 35 kohm
xload_a_rep mid_rep vss vss rppd w=0.5u l=67u b=0

xcouple_b_sq mid_sq mid_pre_sq cap_cmim w=14u l=14u   ; 300 fF
xlevel_b_sq mid_pre_sq az mid_rep vss sg13_lv_nmos w=1u l=0.13u ng=1
xcouple_b_rep mid_rep mid_pre_rep cap_cmim w=14u l=14u
xlevel_b_rep mid_pre_rep az mid_rep vss sg13_lv_nmos w=1u l=0.13u ng=1

xtail_b tail_b ref_bias vdd vdd sg13_lv_pmos w=17u l=1u ng=5   ; 23 uA, 0.4 V on the loads, since the inputs sit higher
xpair_b_sq neg mid_pre_sq tail_b tail_b sg13_lv_pmos w=24u l=0.3u ng=6
xpair_b_rep pos mid_pre_rep tail_b tail_b sg13_lv_pmos w=24u l=0.3u ng=6
xload_b_sq neg vss vss rppd w=0.5u l=67u b=0
xload_b_rep pos vss vss rppd w=0.5u l=67u b=0

* OUTPUT FOLLOWERS
* The followers drive the hold capacitors, so the output zero settles within a
* few ns of the input sampling step and the comparator's kickback dies out
* within the strobe.
xfollow_p vss pos buf_p buf_p sg13_lv_pmos w=8u l=0.13u ng=4
xfollow_n vss neg buf_n buf_n sg13_lv_pmos w=8u l=0.13u ng=4
xsource_p buf_p ref_bias vdd vdd sg13_lv_pmos w=15u l=1u ng=5   ; 12.5 uA, lifts the hold capacitor within az at ss_cold
xsource_n buf_n ref_bias vdd vdd sg13_lv_pmos w=15u l=1u ng=5

* REFERENCES
* refp sits a PMOS gate-source voltage above vss and refn the same above vth.
* Near ground the off hold switches would leak enough at ff_hot to lose the
* held level in 100 ns; here their gate-source voltage is -0.3 V or lower.
* The vth pin sees only a gate.
xref_sink ref_bias ibias vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; 5 uA, 7 kohm at refp and refn
xref_diode ref_bias ref_bias vdd vdd sg13_lv_pmos w=6u l=1u ng=3
xref_off ref_bias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xref_src_p refp ref_bias vdd vdd sg13_lv_pmos w=6u l=1u ng=3
xref_src_n refn ref_bias vdd vdd sg13_lv_pmos w=6u l=1u ng=3
xshift_p vss vss refp refp sg13_lv_pmos w=20u l=1u ng=4   ; 20 um2, 0.5 mV sigma
xshift_n vss vth refn refn sg13_lv_pmos w=20u l=1u ng=4

* OUTPUT AUTO-ZERO
* The output switches open about 25 ns after az falls, once the detector has
* settled from the input sampling step, so that step is zeroed too.
xdelay az az_slow vss rppd w=0.5u l=190u b=0   ; 100 kohm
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
