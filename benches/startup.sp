dablna bias start-up from an all-zero state
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/selftest_seq.inc
.include $ROOT/benches/harness.inc
.option num_threads=1

* every node starts at 0 V, VDD ramps in 10 ns, EN rises at 100 ns
.param edge=100p
vdd vdd 0 pwl(0 0 10n {vdd})
vclk clk_src 0 0
vrst rst_src 0 pwl(0 0 50n 0 {50n+edge} {vddd})
ven en_src 0 pwl(0 0 100n 0 {100n+edge} {vddd})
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
save v(xdut.xcore.xbias.ns) @n.xdut.xcore.xbias.xms1.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xmb.nsg13_lv_nmos[ids]
tran 200p 2.1u uic
* reference current from the drop on the core's rppd at its typical 4.88 k, so iref_ua reads up to 10 % off at the
* resistor corners; the ratio is exact
let rs = 260 * 18.6 / 1.006 + 70
meas tran vs_early find v(xdut.xcore.xbias.ns) at=300n
meas tran vs_final find v(xdut.xcore.xbias.ns) at=2.1u
let iref_ratio = vs_early / vs_final
let iref_ua = vs_final / rs * 1e6
echo "iref_ratio = $&iref_ratio"
echo "iref_ua = $&iref_ua"

* INJECTOR AFTER START
* the injector's largest current from 200 ns after EN to the end, against the resistor branch at the end
let injector = @n.xdut.xcore.xbias.xms1.nsg13_lv_nmos[ids]
let branch = @n.xdut.xcore.xbias.xmb.nsg13_lv_nmos[ids]
meas tran injector_max max injector from=300n to=2.1u
meas tran branch_final find branch at=2.1u
let startup_pct = 100 * injector_max / branch_final
echo "startup_pct = $&startup_pct"
.endc
.end
