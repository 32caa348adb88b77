.subckt comparator inp inn clk out vdd vss

* CLOCK
xclk_n clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclk_p clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* KICKBACK CANCELLATION
* Each input carries a copy of its input device driven from a slowed clk_b.
* The 2 kohm makes the copy give up its charge over the time the tail takes
* to rise, which keeps the kick on the detector's hold capacitors within
* about 150 mV, so the hold switches stay off.
xslow clk_b clk_slow vss rppd w=0.5u l=4u b=0   ; 2 kohm
xcancel_p clk_slow inp clk_slow vdd sg13_lv_pmos w=16u l=0.5u ng=4   ; as xin_p
xcancel_n clk_slow inn clk_slow vdd sg13_lv_pmos w=16u l=0.5u ng=4

* STRONGARM
* PMOS input pair, because the detector holds both inputs near 0.4 V.
xtail tail clk_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xin_p node_a inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=4   ; 8 um2, 0.8 mV sigma each
xin_n node_b inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=4
xlatch_pa out_a out_b node_a vdd sg13_lv_pmos w=4u l=0.13u ng=2
xlatch_pb out_b out_a node_b vdd sg13_lv_pmos w=4u l=0.13u ng=2
xlatch_na out_a out_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatch_nb out_b out_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xreset_a node_a clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_b node_b clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_oa out_a clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xreset_ob out_b clk_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* SR LATCH
* out_b rises when inp is above inn.
xset_n set_b out_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xset_p set_b out_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclr_n clr_b out_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xclr_p clr_b out_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq_n1 q set_b q_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xq_n2 q_mid q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xq_p1 q set_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq_p2 q q_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqb_n1 q_b clr_b qb_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xqb_n2 qb_mid q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xqb_p1 q_b clr_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xqb_p2 q_b q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* OUTPUT
xout_n out q_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xout_p out q_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdummy_n q_dummy q vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; loads q as out loads q_b
xdummy_p q_dummy q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends comparator
