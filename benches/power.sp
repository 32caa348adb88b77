dablna supply power in receive mode
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/selftest_seq.inc
.include $ROOT/benches/harness.inc
.option num_threads=1 method=gear

.param period=10n edge=100p
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} {period/2} {edge} {edge} {period/2-edge} {period})
vrst rst_src 0 pwl(0 0 20n 0 {20n+edge} {vddd})
ven en_src 0 pwl(0 0 30n 0 {30n+edge} {vddd})
vtest test_src 0 0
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
save i(vdd) v(vdd)
* the 20 ps step limit keeps the integration from stalling near 0.2 ns on an attenuator shunt
* node; the 10 ps print step makes the first step 0.1 ps, because at ss_hot a 0.5 ps one fails on
* the RF model's gate node of M2R, which sits at VDS = 0 with its gate at VDD while the LNA is off.
* Gear integration: with trap the run at ff_cold stopped at 0.23 ns on TONE once M4 became two
* devices in series, and with Gear every corner gives the same power as trap where both run.
tran 10p 200n 0 20p
meas tran idd avg i(vdd) from=100n to=200n
let supply_mw = -idd * v(vdd)[0] * 1000
echo "supply_mw = $&supply_mw"
.endc
.end
