dablna power-down current on VDD after receive and after a self-test that TEST leaves, with CLK stopped
* dablna/powerdown_bench.py runs this deck with the sequencer as RTL, then benches/powerdown_logic.sp
* for the sequencer's own current on VDDD
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/selftest_seq.inc
.include $ROOT/benches/harness.inc
* 1 Tohm from every node to ground lets the run through the attenuator's switching at ff_hot_low,
* where it stopped on a time step too small; at ff_hot it moved the power-down current by 0.25 nA
.option num_threads=1 method=gear rshunt=1e12

* TEST is high through reset, so no run starts. EN falls at 150 ns after a receive burst and CLK stops
* with it, as a duty-cycled radio leaves the IP between bursts. TEST then rises at 250 ns with CLK
* stopped, and the run starts once CLK returns at 300 ns. CLK stops again at 600 ns inside the run
* and TEST falls at 650 ns, which turns every self-test enable off at once; with CLK stopped the
* run is held where it stopped.
.param period=10n edge=100p
vdd vdd 0 {vdd}
vclk_burst clk_src clk_mid pulse(0 {vddd} 5n {edge} {edge} {period/2-edge} {period} 14)
vclk_run clk_mid 0 pulse(0 {vddd} 305n {edge} {edge} {period/2-edge} {period} 30)
vrst rst_src 0 pwl(0 0 20n 0 {20n+edge} {vddd})
ven en_src 0 pwl(0 {vddd} 150n {vddd} {150n+edge} 0)
vtest test_src 0 pwl(0 {vddd} 200n {vddd} {200n+edge} 0 250n 0 {250n+edge} {vddd} 650n {vddd} {650n+edge} 0)
vlim lim 0 0
rlo0 lim lim_lo0 1
rlo1 lim lim_lo1 1
rlo2 lim lim_lo2 1
rlo3 lim lim_lo3 1
rlo4 lim lim_lo4 1
rhi0 lim lim_hi0 1
rhi1 lim lim_hi1 1
rhi2 lim lim_hi2 1
rhi3 lim lim_hi3 1
rhi4 lim lim_hi4 1

* PORTS
rin rfin 0 50
rout rfout 0 50
rtone tone 0 50
rvth vth 0 1k

.control
* keep the default trtol, which XSPICE would lower to 1 for the bridges and the sequencer
set xtrtol=7
save i(vdd) cmp
tran 100p 1.45u
meas tran irx avg i(vdd) from=100n to=145n
meas tran irun avg i(vdd) from=560n to=600n
meas tran idd avg i(vdd) from=1.25u to=1.45u
let receive_ma = -irx * 1000
let run_ma = -irun * 1000
let idd_vdd_ua = -idd * 1e6
meas tran cmp_v find v(cmp) at=1.45u
echo "receive_ma = $&receive_ma"
echo "run_ma = $&run_ma"
echo "idd_vdd_ua = $&idd_vdd_ua"
.endc
.end
