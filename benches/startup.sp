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

* PROBES
* copies of the injector and the reference branch's NMOS, their terminals driven from the IP's
* nodes, because the extracted core names its devices finger by finger; ideal sources sense only,
* and the copies draw no mismatch of their own
xsh_ms1 sh_vp sh_st 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 mm_ok=0
esh_vp sh_vp 0 xdut.xcore.xbias.vp 0 1
esh_st sh_st 0 xdut.xcore.xbias.st 0 1
xsh_mb sh_vp sh_vgn sh_ns 0 sg13_lv_nmos w=4u l=2u ng=1 m=4 mm_ok=0
esh_vgn sh_vgn 0 xdut.xcore.xbias.vgn 0 1
esh_ns sh_ns 0 xdut.xcore.xbias.ns 0 1

.control
* keep the default trtol, which XSPICE would lower to 1 for the bridges and the sequencer
set xtrtol=7
save v(xdut.xcore.xbias.ns) @n.xsh_ms1.nsg13_lv_nmos[ids] @n.xsh_mb.nsg13_lv_nmos[ids]
tran 200p 2.1u uic
* the core's resistor branch 200 ns after EN against its final current
let branch = @n.xsh_mb.nsg13_lv_nmos[ids]
meas tran vs_early find v(xdut.xcore.xbias.ns) at=300n
meas tran vs_final find v(xdut.xcore.xbias.ns) at=2.1u
meas tran branch_early find branch at=300n
meas tran branch_final find branch at=2.1u
let iref_ratio = branch_early / branch_final
let iref_ua = branch_final * 1e6
echo "iref_ratio = $&iref_ratio"
echo "iref_ua = $&iref_ua"

* INJECTOR AFTER START
* the injector's largest current from 200 ns after EN to the end, against the resistor branch at the end
let injector = @n.xsh_ms1.nsg13_lv_nmos[ids]
meas tran injector_max max injector from=300n to=2.1u
let startup_pct = 100 * injector_max / branch_final
echo "startup_pct = $&startup_pct"
.endc
.end
