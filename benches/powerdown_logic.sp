dablna sequencer current on VDDD in power-down, as the flow routed it, on the kit's cell netlists
* make gates writes the subcircuit from the flow's routed netlist (dablna/gates.py)
.include $ROOT/build/gates/selftest_gates.spice
.option num_threads=1 method=gear rshunt=1e12

* The events of benches/powerdown.sp on a shorter time scale, so that the gates end in the
* state in which that deck reads VDD. VDDD rises in 5 ns, TEST is high through reset, so no run
* starts, and a receive burst from EN follows with CLK running. EN falls and CLK stops with it;
* TEST falls, and the first window reads the sequencer idle after a receive burst. TEST then
* rises with CLK stopped, CLK runs 30 cycles of the run, as in that deck, and stops, and TEST
* falls: the second window reads the run held with every enable off. CMP stays at the level
* that the comparator holds at the end of that deck (cmp_level); LIM_LO is 10 and LIM_HI 20.
.param period=10n edge=100p cmp_level=0
vdig vddd 0 pwl(0 0 5n {vddd})
vclk_burst clk_src clk_mid pulse(0 {vddd} 25n {edge} {edge} {period/2-edge} {period} 8)
vclk_run clk_mid 0 pulse(0 {vddd} 175n {edge} {edge} {period/2-edge} {period} 30)
vrst rst_src 0 pwl(0 0 20n 0 {20n+edge} {vddd})
ven en_src 0 pwl(0 0 30n 0 {30n+edge} {vddd} 100n {vddd} {100n+edge} 0)
vtest test_src 0 pwl(0 {vddd} 110n {vddd} {110n+edge} 0 160n 0 {160n+edge} {vddd} 490n {vddd}
+ {490n+edge} 0)
vcmp cmp 0 {cmp_level}
vhigh high 0 {vddd}
vlow low 0 0

* the logic's inputs come through 100 ohm with 10 fF at each pin, as in benches/harness.inc
rclk clk_src clk 100
cclk clk 0 10f
rrst rst_src rst_n 100
crst rst_n 0 10f
ren en_src en 100
cen en 0 10f
rtest test_src test 100
ctest test 0 10f

* SEQUENCER
* LIM_LO = 10, LIM_HI = 20, bit 0 first
xseq clk rst_n en test cmp low high low high low low low high low high
+ en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 gain0 gain1 gain2 gain3 gain4 done pass fail range
+ vddd 0 selftest_gates

* each output into 10 fF, the gates of the drivers and the pins' wires
cl1 en_bias 0 10f
cl2 en_lna 0 10f
cl3 en_st 0 10f
cl4 en_sb 0 10f
cl5 en_term 0 10f
cl6 en_det 0 10f
cl7 az 0 10f
cl8 strobe 0 10f
cl9 code0 0 10f
cl10 code1 0 10f
cl11 code2 0 10f
cl12 code3 0 10f
cl13 code4 0 10f
cl14 gain0 0 10f
cl15 gain1 0 10f
cl16 gain2 0 10f
cl17 gain3 0 10f
cl18 gain4 0 10f
cl19 done 0 10f
cl20 pass 0 10f
cl21 fail 0 10f
cl22 range 0 10f

.control
set xtrtol=7
save i(vdig) en_bias en_lna en_st en_sb en_term en_det az strobe code0 code1 code2 code3 code4
+ gain0 gain1 gain2 gain3 gain4 done pass fail range
tran 100p 530n
meas tran iburst avg i(vdig) from=130n to=150n
meas tran ipaused avg i(vdig) from=510n to=530n
let idd_vddd_burst_ua = -iburst * 1e6
let idd_vddd_paused_ua = -ipaused * 1e6
echo "idd_vddd_burst_ua = $&idd_vddd_burst_ua"
echo "idd_vddd_paused_ua = $&idd_vddd_paused_ua"

* LEVELS
* each output in volts at the end of the burst, inside the run and in each window; the bench
* script checks them against what the sequencer must drive there
foreach node en_bias en_lna en_st en_sb en_term en_det az strobe code0 code1 code2 code3 code4 gain0 gain1 gain2 gain3 gain4 done pass fail range
  meas tran lv_burst_{$node} find v({$node}) at=95n
  meas tran lv_idle_{$node} find v({$node}) at=150n
  meas tran lv_run_{$node} find v({$node}) at=470n
  meas tran lv_paused_{$node} find v({$node}) at=530n
end
.endc
.end
